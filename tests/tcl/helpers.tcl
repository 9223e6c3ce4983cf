# Shared setup for the measurement library tests

package require tcltest
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl measure]
package require mendrange::raw
package require mendrange::measure

proc case {name} {
    file join $::root tests cases meas $name
}

# -match near: the expected result is a list of values, then +- and a
# tolerance, either absolute (1e-3) or relative to each value (1%)
proc NearMatch {expected actual} {
    set at [lsearch -exact $expected +-]
    if {$at < 1 || $at != [llength $expected] - 2} {
        error "near needs \"VALUE ... +- TOLERANCE\", got \"$expected\""
    }
    set wanted [lrange $expected 0 $at-1]
    set tolerance [lindex $expected end]
    if {[llength $wanted] != [llength $actual]} {
        return 0
    }
    foreach want $wanted got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {[string match *% $tolerance]} {
            set limit [expr {abs($want) * [string trimright $tolerance %] / 100.0}]
        } else {
            set limit $tolerance
        }
        if {abs($got - $want) > $limit} {
            return 0
        }
    }
    return 1
}
customMatch near NearMatch

# time and one vector of the first plot in a case file
proc record {name vector} {
    set plot [lindex [raw::read [case $name]] 0]
    list [raw::scale $plot] [raw::vector $plot $vector]
}

proc degrees {radians} {
    expr {$radians * 180.0 / acos(-1.0)}
}
