# startup: time from the supply ramp until the output has settled
source [file join [file dirname [info script]] common.tcl]

set carrier 10e3

# vout period means within 40 mV of vgn's, out's carrier within 1 dB of final
proc settling {name} {
    set plot [post::plot startup_$name.raw]
    set t [raw::scale $plot]
    set out [measure::period_stats $t [raw::vector $plot out] $::carrier 0]
    set vout [measure::period_stats $t [raw::vector $plot xdut.vout] $::carrier 0]
    set vgn [measure::period_stats $t [raw::vector $plot xdut.vgn] $::carrier 0]

    set final [lindex $out end 2]
    set starts {}
    set oks {}
    foreach o $out v $vout g $vgn {
        lassign $o start - amplitude
        set level [expr {abs([lindex $v 1] - [lindex $g 1])}]
        lappend starts $start
        lappend oks [expr {$level <= 0.040 && [post::db_from $amplitude $final] <= 1.0}]
    }
    return [post::settled $name $starts $oks [lindex $t end] 0.0]
}

post::run {
    post::figure settle_ms [measure::worst [list [settling 4n] [settling 4u]] max]
}
