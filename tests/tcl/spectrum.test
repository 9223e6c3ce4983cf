# Tests of resampling, harmonics, amplitude, THD and period statistics

source [file join [file dirname [info script]] helpers.tcl]

# 10 kHz carrier, 0.6 V + 250 mV, recorded 0 .. 0.5 ms
set carrier 10e3

# resampling
test spectrum-1.1 {resampling a bent line hits the line exactly} -match near -body {
    measure::resample {0 1 3 4} {0 2 2 0} 0 0.5 9
} -result {0 1 2 2 2 2 2 1 0 +- 1e-12}

test spectrum-1.2 {resampled sine stays on the sine} -match near -body {
    lassign [record sine_bin.raw sig] time value
    set step 0.37e-6
    set samples [measure::resample $time $value 0 $step 1300]
    set largest 0.0
    set index 0
    foreach sample $samples {
        set ideal [expr {0.6 + 0.25 * sin(2 * acos(-1.0) * $carrier * $index * $step)}]
        set largest [expr {max($largest, abs($sample - $ideal))}]
        incr index
    }
    set largest
} -result {0 +- 1e-3}

test spectrum-1.3 {resampling past the record end} -body {
    measure::resample {0 1 2} {0 1 2} 1 0.5 4
} -returnCodes error -match glob -result {resample window 1 .. 2.5 lies outside the record 0 .. 2}

test spectrum-1.4 {mean of a whole number of periods is the offset} -match near -body {
    lassign [record sine_bin.raw sig] time value
    measure::mean $time $value 0.1e-3 0.5e-3
} -result {0.6 +- 1e-4}

# amplitude and phase of the fundamental
foreach {number name} {1 sine_bin.raw 2 sine_asc.raw} {
    test spectrum-2.$number "amplitude of the 250 mV carrier in $name" -match near -body {
        lassign [record $name sig] time value
        measure::amplitude $time $value $carrier 0.1e-3 0.5e-3
    } -result {0.25 +- 1%}

    test spectrum-2.[expr {$number + 2}] "inverted carrier in $name is 180 degrees out" -match near -body {
        lassign [record $name sig] time value
        lassign [record $name inv] time inverse
        set straight [measure::fundamental $time $value $carrier 0.1e-3 0.5e-3]
        set inverted [measure::fundamental $time $inverse $carrier 0.1e-3 0.5e-3]
        list {*}$straight [lindex $inverted 0] [expr {abs([lindex $inverted 1])}]
    } -result {0.25 0 0.25 180 +- 2.5e-3}
}

test spectrum-2.5 {phase follows sin() of ngspice} -match near -body {
    lassign [record sine_bin.raw sig] time value
    lindex [measure::fundamental $time $value $carrier 0.1e-3 0.5e-3] 1
} -result {0 +- 1}

test spectrum-2.6 {amplitude and phase on a non-uniform grid} -match near -body {
    set time {}
    set value {}
    set now 0.0
    set index 0
    while {$now <= 1e-3} {
        lappend time $now
        lappend value [expr {0.1 + 0.3 * sin(2 * acos(-1.0) * 5e3 * $now + acos(-1.0) / 6)}]
        set now [expr {$now + ($index % 2 ? 2.5e-6 : 1e-6)}]
        incr index
    }
    measure::fundamental $time $value 5e3 0.1e-3 0.9e-3
} -result {0.3 30 +- 0.5%}

test spectrum-2.7 {hierarchical node reads like its source} -match near -body {
    lassign [record sine_bin.raw xdut.vgn] time value
    measure::amplitude $time $value $carrier 0.1e-3 0.5e-3
} -result {0.25 +- 1%}

# window placement
test spectrum-3.1 {window started a quarter period late keeps the amplitude} -match near -body {
    lassign [record sine_bin.raw sig] time value
    measure::fundamental $time $value $carrier 0.125e-3 0.5e-3
} -result {0.25 0 +- 2.5e-3}

test spectrum-3.2 {period starts follow the window start} -match near -body {
    lassign [record sine_bin.raw sig] time value
    lmap period [measure::period_stats $time $value $carrier 0.1e-3] {lindex $period 0}
} -result {0.1e-3 0.2e-3 0.3e-3 0.4e-3 +- 1e-12}

test spectrum-3.3 {late window start shows in the period starts} -match near -body {
    lassign [record sine_bin.raw sig] time value
    lmap period [measure::period_stats $time $value $carrier 0.125e-3] {lindex $period 0}
} -result {0.125e-3 0.225e-3 0.325e-3 +- 1e-12}

test spectrum-3.4 {every period has the offset as mean} -match near -body {
    lassign [record sine_bin.raw sig] time value
    lmap period [measure::period_stats $time $value $carrier 0.1e-3] {lindex $period 1}
} -result {0.6 0.6 0.6 0.6 +- 1e-4}

test spectrum-3.5 {every period has the full carrier amplitude} -match near -body {
    lassign [record sine_bin.raw sig] time value
    lmap period [measure::period_stats $time $value $carrier 0.1e-3] {lindex $period 2}
} -result {0.25 0.25 0.25 0.25 +- 1%}

test spectrum-3.6 {one period in the window is too few} -body {
    lassign [record sine_bin.raw sig] time value
    measure::amplitude $time $value $carrier 0.1e-3 0.25e-3
} -returnCodes error -match glob -result {window 0.1e-3 .. 0.25e-3 holds 1 whole periods of 10e3 Hz, 2 needed}

test spectrum-3.7 {window end past the record} -body {
    lassign [record sine_bin.raw sig] time value
    measure::amplitude $time $value $carrier 0.1e-3 0.6e-3
} -returnCodes error -match glob -result {window end 0.6e-3 lies outside the record*}

test spectrum-3.8 {window start before the record} -body {
    lassign [record sine_bin.raw sig] time value
    measure::amplitude $time $value $carrier -0.1e-3 0.4e-3
} -returnCodes error -match glob -result {window start -0.1e-3 lies outside the record*}

# harmonics and THD
test spectrum-4.1 {harmonic amplitudes of the distorted carrier} -match near -body {
    lassign [record sine_bin.raw dist] time value
    measure::harmonics $time $value $carrier 0.1e-3 0.5e-3 3
} -result {0.2 0.01 0.004 +- 1%}

test spectrum-4.2 {THD of 5 % second and 2 % third harmonic} -match near -body {
    lassign [record sine_bin.raw dist] time value
    measure::thd $time $value $carrier 0.1e-3 0.5e-3
} -result [list [expr {100 * hypot(0.05, 0.02)}] +- 1%]

test spectrum-4.3 {THD up to the second harmonic only} -match near -body {
    lassign [record sine_bin.raw dist] time value
    measure::thd $time $value $carrier 0.1e-3 0.5e-3 2
} -result {5 +- 1%}

test spectrum-4.4 {clean carrier has almost no THD} -match near -body {
    lassign [record sine_bin.raw sig] time value
    measure::thd $time $value $carrier 0.1e-3 0.5e-3
} -result {0 +- 0.05}

test spectrum-4.5 {THD needs a second harmonic} -body {
    lassign [record sine_bin.raw dist] time value
    measure::thd $time $value $carrier 0.1e-3 0.5e-3 1
} -returnCodes error -result {THD needs at least 2 harmonics (got 1)}

cleanupTests
