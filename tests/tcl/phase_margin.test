# Tests of the phase margin measurement

source [file join [file dirname [info script]] helpers.tcl]

proc loop_from_raw {vector} {
    set plot [lindex [raw::read [case loop_ac.raw]] 0]
    list [raw::scale $plot] [raw::vector $plot $vector]
}

# logarithmic sweep from 1 Hz, PER_DECADE points a decade
proc sweep {decades perDecade} {
    set frequencies {}
    for {set index 0} {$index <= $decades * $perDecade} {incr index} {
        lappend frequencies [expr {10.0 ** (double($index) / $perDecade)}]
    }
    return $frequencies
}

# complex loop gain from a command taking the angular frequency
proc evaluate {frequencies command} {
    lmap frequency $frequencies {
        {*}$command [expr {2 * acos(-1.0) * $frequency}]
    }
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# K (s/wa) / ((1 + s/wa) (1 + s/wb))
proc band_pass {gain low high omega} {
    set wa [expr {2 * acos(-1.0) * $low}]
    set wb [expr {2 * acos(-1.0) * $high}]
    set numerator [list 0.0 [expr {$gain * $omega / $wa}]]
    divide $numerator [multiply [list 1.0 [expr {$omega / $wa}]] [list 1.0 [expr {$omega / $wb}]]]
}

# K / (1 + s/w)^3
proc three_poles {gain pole omega} {
    set w [expr {2 * acos(-1.0) * $pole}]
    set factor [list 1.0 [expr {$omega / $w}]]
    divide [list $gain 0.0] [multiply $factor [multiply $factor $factor]]
}

proc conjugate {command omega} {
    lassign [{*}$command $omega] real imaginary
    list $real [expr {-$imaginary}]
}

# upper unity crossing and its margin for the band-pass loop
proc band_pass_answer {gain low high} {
    set r [expr {double($low) / $high}]
    set b [expr {$gain * $gain - 1 - $r * $r}]
    set y [expr {($b + sqrt($b * $b - 4 * $r * $r)) / (2 * $r * $r)}]
    set x [expr {sqrt($y)}]
    list [expr {270 - [degrees [expr {atan($x)}]] - [degrees [expr {atan($x * $r)}]]}] \
        [expr {$x * $low}]
}

# loops simulated by ngspice
test pm-1.1 {loop of DC gain 0.5 never crosses} -match near -body {
    lassign [loop_from_raw l_half] frequency gain
    dict values [measure::phase_margin $frequency $gain]
} -result {180 0.5 0 +- 1e-3}

test pm-1.2 {integrator and pole designed for 60 degrees} -match near -body {
    lassign [loop_from_raw l_sixty] frequency gain
    dict get [measure::phase_margin $frequency $gain] pm
} -result {60 +- 1}

test pm-1.3 {crossing of the 60 degree loop at f2 tan(30 deg)} -match near -body {
    lassign [loop_from_raw l_sixty] frequency gain
    dict get [measure::phase_margin $frequency $gain] crossing
} -result [list [expr {100e3 * tan(acos(-1.0) / 6)}] +- 1%]

test pm-1.4 {band-pass loop takes the smaller of two margins} -match near -body {
    lassign [loop_from_raw l_band] frequency gain
    set result [measure::phase_margin $frequency $gain]
    list [dict get $result pm] [dict get $result crossing]
} -result [concat [band_pass_answer 10 100 100e3] +- 1%]

test pm-1.5 {peak of the band-pass loop} -match near -body {
    lassign [loop_from_raw l_band] frequency gain
    dict get [measure::phase_margin $frequency $gain] peak
} -result {10 +- 1%}

# loops computed here
test pm-2.1 {smaller margin at the first of two crossings} -match near -body {
    set frequencies [sweep 8 50]
    set gain [evaluate $frequencies {conjugate {band_pass 10 100 100e3}}]
    dict get [measure::phase_margin $frequencies $gain] pm
} -result [list [lindex [band_pass_answer 10 100 100e3] 0] +- 1]

test pm-2.2 {phase past -180 degrees unwraps to a negative margin} -match near -body {
    set frequencies [sweep 6 50]
    set gain [evaluate $frequencies {three_poles 10 1e3}]
    dict get [measure::phase_margin $frequencies $gain] pm
} -result [list [expr {180 - 3 * [degrees [expr {atan(sqrt(10 ** (2 / 3.0) - 1))}]]}] +- 1]

test pm-2.3 {loop gain above 1 over the whole sweep} -body {
    set frequencies [sweep 2 10]
    measure::phase_margin $frequencies [evaluate $frequencies {three_poles 1e6 1e3}]
} -returnCodes error -match glob -result {loop gain stays at or above 1 over the whole sweep*}

test pm-2.4 {loop gain still above 1 at the sweep end} -body {
    set frequencies [sweep 3 10]
    measure::phase_margin $frequencies [evaluate $frequencies {band_pass 10 100 1e6}]
} -returnCodes error -match glob -result {loop gain is still * at the sweep end (1000.0 Hz), extend the sweep}

test pm-2.5 {frequencies must ascend} -body {
    measure::phase_margin {10 100 50} {{2 0} {1 0} {0.5 0}}
} -returnCodes error -match glob -result {phase margin needs ascending frequencies*}

cleanupTests
