# Tests of the transient operating point check

source [file join [file dirname [info script]] helpers.tcl]
source [file join $root tcl post common.tcl]

proc log_case {name} {
    file join $::root tests cases post $name
}

test operating_point-1.1 {a converged operating point passes} -body {
    post::check_operating_points [log_case clean.log]
} -result {}

test operating_point-1.2 {a transient operating point is refused} -body {
    post::check_operating_points [log_case transient_op.log]
} -returnCodes error -match glob -result {an operating point failed*}

test operating_point-1.3 {a missing log fails} -body {
    post::check_operating_points [log_case missing.log]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
