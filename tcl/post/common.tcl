# Shared set-up of the bench post scripts

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl measure]
package require mendrange::raw
package require mendrange::measure

namespace eval ::post {}

# raw files sit in the run folder that signoff names
proc ::post::rundir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set, so the run folder is unknown"
    }
    return $::env(SIGNOFF_DIR)
}

# first plot of a raw file in the run folder
proc ::post::plot {name} {
    set plots [raw::read [file join [rundir] $name]]
    return [lindex $plots 0]
}

proc ::post::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# vgn's mean and vout's extremes between two times, in mV, for the window table
proc ::post::window {t vout vgn from to} {
    set low 1e9
    set high -1e9
    foreach time $t value $vout {
        if {$time < $from || $time > $to} continue
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    set level [measure::mean $t $vgn $from $to]
    return [lmap value [list $level $low $high] {expr {1000.0 * $value}}]
}

# distance of a carrier amplitude from its final value, in dB
proc ::post::db_from {amplitude final} {
    if {$amplitude <= 0} {
        return 1e9
    }
    return [expr {abs(20.0 * log10($amplitude / $final))}]
}

# settling time in ms from per-period starts and in-band flags, printed
# with the run's name; five periods in band close it
proc ::post::settled {name starts oks tend tref} {
    set result [measure::settle $starts $oks 5 $tend $tref]
    set ms [expr {1000.0 * [dict get $result time]}]
    figure settle_${name}_ms $ms
    figure settled_$name [dict get $result settled]
    return $ms
}

# A failed operating point falls back to a transient one, which can end in
# a state that is not the circuit's DC point, so such a run is refused.
proc ::post::check_operating_points {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[string first "Transient op started" $text] >= 0} {
        error "an operating point failed and fell back to a transient one, see $log"
    }
}

# exit non-zero with the message, so that the bench fails
proc ::post::run {body} {
    if {[catch {
        check_operating_points [file join [rundir] run.log]
        uplevel 1 $body
    } message]} {
        puts stderr "post: $message"
        exit 1
    }
}
