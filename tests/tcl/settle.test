# Tests of settling time and worst-of selection

source [file join [file dirname [info script]] helpers.tcl]

set carrier 10e3

# period means inside 10 mV of the final period's mean
proc band_flags {stats} {
    set final [lindex $stats end 1]
    lmap period $stats {
        expr {abs([lindex $period 1] - $final) <= 10e-3}
    }
}

proc settle_record {vector hold reference} {
    lassign [record settle.raw $vector] time value
    set stats [measure::period_stats $time $value $::carrier 0]
    set starts [lmap period $stats {lindex $period 0}]
    measure::settle $starts [band_flags $stats] $hold [lindex $time end] $reference
}

# records from ngspice
test settle-1.1 {level stops ramping at 1.03 ms} -match near -body {
    set result [settle_record level 3 0]
    list [dict get $result time] [dict get $result settled]
} -result {1.03e-3 1 +- 0.1e-3}

test settle-1.2 {settling time counts from the reference} -match near -body {
    set result [settle_record level 3 0.2e-3]
    list [dict get $result time] [dict get $result settled]
} -result {0.83e-3 1 +- 0.1e-3}

test settle-1.3 {level that never stops ramping returns the record length} -match near -body {
    set result [settle_record drift 3 0.2e-3]
    list [dict get $result time] [dict get $result settled]
} -result {1.8e-3 0 +- 1e-12}

test settle-1.4 {carrier amplitude once settled} -match near -body {
    lassign [record settle.raw level] time value
    lindex [measure::period_stats $time $value $carrier 0] end 2
} -result {75e-3 +- 1%}

test settle-1.5 {ramp of 0.25 V/ms shows in the period means} -match near -body {
    lassign [record settle.raw drift] time value
    set stats [measure::period_stats $time $value $carrier 0]
    expr {([lindex $stats end 1] - [lindex $stats 0 1]) / 1.9e-3}
} -result {250 +- 0.5%}

# settling rule on plain lists
set starts {0 1 2 3 4 5}

test settle-2.1 {settles after the last period outside the band} -match near -body {
    dict values [measure::settle $starts {0 1 0 1 1 1} 3 6 0]
} -result {3 1 +- 1e-12}

test settle-2.2 {too few periods held before the end} -match near -body {
    dict values [measure::settle $starts {0 1 0 1 1 1} 4 6 0.5]
} -result {5.5 0 +- 1e-12}

test settle-2.3 {inside the band from the first period} -match near -body {
    dict values [measure::settle $starts {1 1 1 1 1 1} 2 6 0]
} -result {0 1 +- 1e-12}

test settle-2.4 {last period outside the band} -match near -body {
    dict values [measure::settle $starts {1 1 1 1 1 0} 1 6 0]
} -result {6 0 +- 1e-12}

test settle-2.5 {held periods must end before the record end} -match near -body {
    dict values [measure::settle {0 1 2 3} {0 1 1 1} 3 3.5 0]
} -result {3.5 0 +- 1e-12}

test settle-2.6 {one flag per period} -body {
    measure::settle $starts {1 1} 2 6 0
} -returnCodes error -result {settle needs one band flag per period (6 times, 2 flags)}

# worst of several levels
foreach {number mode values expected} {
    1 min {12.5 -3.25} -3.25
    2 min {-3.25 12.5} -3.25
    3 max {12.5 -3.25} 12.5
    4 max {-3.25 12.5} 12.5
    5 min {40.2 14.9 27.0 18.3} 14.9
    6 max {18.3 27.0 14.9 40.2} 40.2
} {
    test worst-1.$number "worst $mode of $values" -match near -body {
        measure::worst $values $mode
    } -result [list $expected +- 1e-12]
}

test worst-2.1 {unknown mode} -body {
    measure::worst {1 2} mean
} -returnCodes error -result {worst mode must be min or max (got "mean")}

test worst-2.2 {empty list} -body {
    measure::worst {} max
} -returnCodes error -result {worst of an empty list}

cleanupTests
