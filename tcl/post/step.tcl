# step: settling after a tenfold ambient step down
source [file join [file dirname [info script]] common.tcl]

set carrier 10e3
set edge 1e-3

# out's period mean within 10 mV of final, its carrier within 1 dB of final
proc settling {name} {
    set plot [post::plot step_$name.raw]
    set t [raw::scale $plot]
    set out [measure::period_stats $t [raw::vector $plot out] $::carrier $::edge]

    lassign [lindex $out end] - final_level final_amplitude
    set starts {}
    set oks {}
    foreach o $out {
        lassign $o start level amplitude
        set close [expr {abs($level - $final_level) <= 0.010}]
        lappend starts $start
        lappend oks [expr {$close && [post::db_from $amplitude $final_amplitude] <= 1.0}]
    }
    return [post::settled $name $starts $oks [lindex $t end] $::edge]
}

post::run {
    post::figure settle_ms [measure::worst [list [settling 4u] [settling 40n]] max]
}
