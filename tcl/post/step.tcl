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
        set db [expr {$amplitude > 0 ? abs(20.0 * log10($amplitude / $final_amplitude)) : 1e9}]
        lappend starts $start
        lappend oks [expr {abs($level - $final_level) <= 0.010 && $db <= 1.0}]
    }
    set result [measure::settle $starts $oks 5 [lindex $t end] $::edge]
    set ms [expr {1000.0 * [dict get $result time]}]
    post::figure settle_${name}_ms $ms
    post::figure settled_$name [dict get $result settled]
    return $ms
}

post::run {
    post::figure settle_ms [measure::worst [list [settling 4u] [settling 40n]] max]
}
