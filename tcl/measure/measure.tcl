# Waveform and loop-gain measurements for the bench post scripts

package require Tcl 8.6
package provide mendrange::measure 1.0

namespace eval ::measure {
    variable pi [expr {acos(-1.0)}]

    # grid points per carrier period
    variable minimumPerPeriod 64
    variable maximumPerPeriod 4096
}

proc ::measure::Fail {message} {
    return -code error -errorcode {MENDRANGE MEASURE} $message
}

proc ::measure::CheckRecord {times values} {
    if {[llength $times] != [llength $values]} {
        Fail "time and value lists differ in length\
            ([llength $times] and [llength $values])"
    }
    if {[llength $times] < 2} {
        Fail "record holds fewer than 2 points"
    }
}

# record span with a small allowance for rounded window edges
proc ::measure::Span {times} {
    set start [lindex $times 0]
    set end [lindex $times end]
    set slack [expr {1e-9 * ($end - $start)}]
    return [list $start $end $slack]
}

# linear interpolation onto START + i*STEP, i = 0 .. COUNT-1
proc ::measure::resample {times values start step count} {
    CheckRecord $times $values
    if {$count < 1 || $step <= 0} {
        Fail "resample needs a positive step and count (got $step and $count)"
    }
    lassign [Span $times] first last slack
    set stop [expr {$start + ($count - 1) * $step}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        Fail "resample window $start .. $stop lies outside the record\
            $first .. $last"
    }

    set result {}
    set lastIndex [expr {[llength $times] - 1}]
    set index 0
    set leftTime [lindex $times 0]
    set rightTime [lindex $times 1]
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point * $step}]
        while {$index < $lastIndex - 1 && $rightTime < $time} {
            incr index
            set leftTime $rightTime
            set rightTime [lindex $times $index+1]
        }
        set leftValue [lindex $values $index]
        set rightValue [lindex $values $index+1]
        if {$rightTime <= $leftTime} {
            lappend result $rightValue
            continue
        }
        set fraction [expr {($time - $leftTime) / ($rightTime - $leftTime)}]
        # no extrapolation past the record edges
        if {$fraction < 0.0} {
            set fraction 0.0
        } elseif {$fraction > 1.0} {
            set fraction 1.0
        }
        lappend result [expr {$leftValue + $fraction * ($rightValue - $leftValue)}]
    }
    return $result
}

# uniform grid over whole carrier periods
proc ::measure::Grid {times values frequency start stop harmonics minimumPeriods} {
    variable minimumPerPeriod
    variable maximumPerPeriod

    CheckRecord $times $values
    if {$frequency <= 0} {
        Fail "carrier frequency must be positive (got $frequency)"
    }
    lassign [Span $times] first last slack
    if {$start < $first - $slack || $start > $last} {
        Fail "window start $start lies outside the record $first .. $last"
    }
    if {$stop <= $start} {
        Fail "window end $stop is not after its start $start"
    }
    if {$stop > $last + $slack} {
        Fail "window end $stop lies outside the record $first .. $last"
    }

    set periods [expr {int(floor(($stop - $start) * $frequency + 1e-6))}]
    if {$periods < $minimumPeriods} {
        Fail "window $start .. $stop holds $periods whole periods of\
            $frequency Hz, $minimumPeriods needed"
    }

    # at least as dense as the simulator's own points
    set windowEnd [expr {$start + $periods / double($frequency)}]
    set inside 0
    foreach time $times {
        if {$time >= $start && $time <= $windowEnd} {
            incr inside
        }
    }
    set perPeriod [expr {max($minimumPerPeriod, 8 * $harmonics,
                             int(ceil(double($inside) / $periods)))}]
    set perPeriod [expr {min($perPeriod, $maximumPerPeriod)}]

    set step [expr {1.0 / ($frequency * $perPeriod)}]
    set samples [resample $times $values $start $step [expr {$periods * $perPeriod}]]
    return [list $samples $periods $perPeriod]
}

# Fourier coefficients {re im} of harmonics 1..COUNT, phase against t = 0
proc ::measure::Coefficients {samples perPeriod frequency start count} {
    variable pi
    set total [llength $samples]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $perPeriod} {incr index} {
        set angle [expr {2.0 * $pi * $index / $perPeriod}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    set result {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $harmonic) % $perPeriod}]
        }
        set real [expr {2.0 * $real / $total}]
        set imaginary [expr {2.0 * $imaginary / $total}]

        # refer the phase to t = 0 instead of the window start
        set shift [expr {-2.0 * $pi * $harmonic * fmod($frequency * $start, 1.0)}]
        set c [expr {cos($shift)}]
        set s [expr {sin($shift)}]
        lappend result [list [expr {$real * $c - $imaginary * $s}] \
                            [expr {$real * $s + $imaginary * $c}]]
    }
    return $result
}

proc ::measure::WrapDegrees {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    } elseif {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# exact integral of the piecewise-linear record over START .. STOP
proc ::measure::Integral {times values start stop} {
    set lastIndex [expr {[llength $times] - 1}]
    set index [lsearch -sorted -real -bisect $times $start]
    if {$index < 0} {
        set index 0
    }
    set sum 0.0
    while {$index < $lastIndex} {
        set leftTime [lindex $times $index]
        set rightTime [lindex $times $index+1]
        if {$leftTime >= $stop} {
            break
        }
        set low [expr {max($leftTime, $start)}]
        set high [expr {min($rightTime, $stop)}]
        if {$high > $low} {
            set leftValue [lindex $values $index]
            set slope [expr {([lindex $values $index+1] - $leftValue)
                             / ($rightTime - $leftTime)}]
            set sum [expr {$sum + ($high - $low)
                           * ($leftValue + $slope * (($low + $high) / 2.0 - $leftTime))}]
        }
        incr index
    }
    return $sum
}

proc ::measure::mean {times values start stop} {
    CheckRecord $times $values
    lassign [Span $times] first last slack
    if {$start < $first - $slack || $stop > $last + $slack || $stop <= $start} {
        Fail "mean window $start .. $stop lies outside the record $first .. $last"
    }
    expr {[Integral $times $values $start $stop] / ($stop - $start)}
}

proc ::measure::harmonics {times values frequency start stop count} {
    if {![string is integer -strict $count] || $count < 1} {
        Fail "harmonic count must be a positive integer (got $count)"
    }
    lassign [Grid $times $values $frequency $start $stop $count 2] samples periods perPeriod
    lmap coefficient [Coefficients $samples $perPeriod $frequency $start $count] {
        lassign $coefficient real imaginary
        expr {hypot($real, $imaginary)}
    }
}

# amplitude and phase in degrees against sin(2 pi F0 t), as an ngspice sin() source
proc ::measure::fundamental {times values frequency start stop} {
    variable pi
    lassign [Grid $times $values $frequency $start $stop 1 2] samples periods perPeriod
    lassign [lindex [Coefficients $samples $perPeriod $frequency $start 1] 0] real imaginary
    set phase [expr {atan2($imaginary, $real) * 180.0 / $pi + 90.0}]
    list [expr {hypot($real, $imaginary)}] [WrapDegrees $phase]
}

proc ::measure::amplitude {times values frequency start stop} {
    lindex [fundamental $times $values $frequency $start $stop] 0
}

proc ::measure::thd {times values frequency start stop {count 10}} {
    if {![string is integer -strict $count] || $count < 2} {
        Fail "THD needs at least 2 harmonics (got $count)"
    }
    set amplitudes [harmonics $times $values $frequency $start $stop $count]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        Fail "THD undefined, the fundamental at $frequency Hz is zero"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    expr {100.0 * sqrt($power) / $fundamental}
}

proc ::measure::period_stats {times values frequency start} {
    CheckRecord $times $values
    lassign [Span $times] first last slack
    if {$frequency <= 0} {
        Fail "carrier frequency must be positive (got $frequency)"
    }
    set periods [expr {int(floor(($last - $start) * $frequency + 1e-6))}]
    if {$periods < 1} {
        Fail "no whole period of $frequency Hz fits between $start and the\
            record end $last"
    }
    set stop [expr {$start + $periods / double($frequency)}]
    lassign [Grid $times $values $frequency $start $stop 1 1] samples periods perPeriod

    set result {}
    for {set period 0} {$period < $periods} {incr period} {
        set begin [expr {$start + $period / double($frequency)}]
        set end [expr {$start + ($period + 1) / double($frequency)}]
        set slice [lrange $samples [expr {$period * $perPeriod}] \
                       [expr {($period + 1) * $perPeriod - 1}]]
        lassign [lindex [Coefficients $slice $perPeriod $frequency $begin 1] 0] real imaginary
        set average [expr {[Integral $times $values $begin $end] * $frequency}]
        lappend result [list $begin $average [expr {hypot($real, $imaginary)}]]
    }
    return $result
}

proc ::measure::settle {times oks hold end reference} {
    if {[llength $times] != [llength $oks]} {
        Fail "settle needs one band flag per period\
            ([llength $times] times, [llength $oks] flags)"
    }
    if {![string is integer -strict $hold] || $hold < 1} {
        Fail "settle needs a hold of at least one period (got $hold)"
    }
    set unsettled [dict create time [expr {$end - $reference}] settled 0]
    set count [llength $times]
    if {$count == 0} {
        return $unsettled
    }

    # first period after the last one outside the band
    set index 0
    for {set period 0} {$period < $count} {incr period} {
        if {![lindex $oks $period]} {
            set index [expr {$period + 1}]
        }
    }
    if {$count - $index < $hold} {
        return $unsettled
    }

    # the last held period must also end inside the record
    set finish [expr {$index + $hold}]
    if {$finish < $count} {
        set finishTime [lindex $times $finish]
    } elseif {$count >= 2} {
        set finishTime [expr {2 * [lindex $times end] - [lindex $times end-1]}]
    } else {
        set finishTime [lindex $times end]
    }
    if {$finishTime > $end + 1e-9 * abs($end - [lindex $times 0])} {
        return $unsettled
    }
    dict create time [expr {[lindex $times $index] - $reference}] settled 1
}

proc ::measure::phase_margin {frequencies loopGain} {
    variable pi
    set count [llength $frequencies]
    if {$count != [llength $loopGain]} {
        Fail "phase margin needs one loop gain value per frequency\
            ($count frequencies, [llength $loopGain] values)"
    }
    if {$count < 2} {
        Fail "phase margin needs at least 2 frequency points"
    }

    # magnitude and unwrapped phase
    set logFrequencies {}
    set magnitudes {}
    set phases {}
    set previous ""
    foreach frequency $frequencies value $loopGain {
        # AC frequency vectors come as {re im} pairs
        set frequency [lindex $frequency 0]
        if {$frequency <= 0} {
            Fail "phase margin needs positive frequencies (got $frequency)"
        }
        if {[llength $logFrequencies] && log($frequency) <= [lindex $logFrequencies end]} {
            Fail "phase margin needs ascending frequencies ($frequency Hz\
                follows a higher or equal one)"
        }
        lappend logFrequencies [expr {log($frequency)}]
        lassign [concat $value 0.0] real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
        set raw [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous eq ""} {
            set unwrapped [WrapDegrees $raw]
        } else {
            set unwrapped [expr {$unwrapped + [WrapDegrees [expr {$raw - $previous}]]}]
        }
        set previous $raw
        lappend phases $unwrapped
    }
    set peak [tcl::mathfunc::max {*}$magnitudes]

    # unity crossings, interpolated in log f
    set margin ""
    set crossing 0
    for {set index 0} {$index < $count - 1} {incr index} {
        set left [lindex $magnitudes $index]
        set right [lindex $magnitudes $index+1]
        if {($left >= 1.0) == ($right >= 1.0)} {
            continue
        }
        if {$left == 1.0} {
            set fraction 0.0
        } elseif {$left <= 0 || $right <= 0} {
            set fraction [expr {$left == 0 ? 1.0 : 0.0}]
        } else {
            set fraction [expr {-log($left) / (log($right) - log($left))}]
        }
        set logFrequency [expr {[lindex $logFrequencies $index] + $fraction
                                * ([lindex $logFrequencies $index+1]
                                   - [lindex $logFrequencies $index])}]
        set phase [expr {[lindex $phases $index] + $fraction
                         * ([lindex $phases $index+1] - [lindex $phases $index])}]
        set candidate [expr {180.0 + $phase}]
        if {$margin eq "" || $candidate < $margin} {
            set margin $candidate
            set crossing [expr {exp($logFrequency)}]
        }
    }

    set top [lindex $frequencies end 0]
    if {[lindex $magnitudes end] >= 1.0} {
        if {$margin eq ""} {
            Fail "loop gain stays at or above 1 over the whole sweep\
                ([lindex $frequencies 0 0] .. $top Hz), extend the sweep"
        }
        Fail "loop gain is still [lindex $magnitudes end] at the sweep end\
            ($top Hz), extend the sweep"
    }
    if {$margin eq ""} {
        return [dict create pm 180.0 peak $peak crossing 0]
    }
    dict create pm $margin peak $peak crossing $crossing
}

proc ::measure::worst {values mode} {
    if {[llength $values] == 0} {
        Fail "worst of an empty list"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            Fail "worst needs numbers, got \"$value\""
        }
    }
    switch -- $mode {
        min { tcl::mathfunc::min {*}$values }
        max { tcl::mathfunc::max {*}$values }
        default { Fail "worst mode must be min or max (got \"$mode\")" }
    }
}
