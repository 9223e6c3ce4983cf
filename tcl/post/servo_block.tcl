# offset_servo block bench: loop margins, carrier with and without the
# servo, and start-up
source [file join [file dirname [info script]] common.tcl]

set carrier 10e3
set from 6e-3
set to 8e-3

proc amplitude {plot name} {
    set t [raw::scale $plot]
    return [measure::amplitude $t [raw::vector $plot $name] $::carrier $::from $::to]
}

post::run {
    foreach level {4n 4u} {
        set plot [post::plot servo_loop_$level.raw]
        set result [measure::phase_margin [raw::scale $plot] [raw::vector $plot loop]]
        post::figure pm_servo_$level [dict get $result pm]
        post::figure peak_servo_$level [dict get $result peak]
        post::figure fc_servo_$level [dict get $result crossing]
    }

    # carrier amplitude in, nA
    foreach {level input} {4n 0.4 4u 400.0} {
        set plot [post::plot servo_carrier_$level.raw]
        set t [raw::scale $plot]
        foreach {copy suffix} {a servo b bare} {
            set vout [raw::vector $plot vout_$copy]
            post::figure gain_${level}_$suffix \
                [expr {1000.0 * [amplitude $plot vout_$copy] / $input}]
            post::figure thd_${level}_$suffix [measure::thd $t $vout $carrier $from $to]
            post::figure rejection_${level}_$suffix \
                [expr {20.0 * log10([amplitude $plot pd_$copy] / [amplitude $plot vgn_$copy])}]
        }
        set difference [lmap a [raw::vector $plot vout_a] b [raw::vector $plot vgn_a] {expr {$a - $b}}]
        post::figure offset_carrier_$level [expr {1000.0 * [measure::mean $t $difference $from $to]}]
    }

    # period means of vout less vgn within 40 mV
    set plot [post::plot servo_startup.raw]
    set t [raw::scale $plot]
    set difference [lmap a [raw::vector $plot vout_a] b [raw::vector $plot vgn_a] {expr {$a - $b}}]
    set starts {}
    set oks {}
    foreach period [measure::period_stats $t $difference $carrier 0] {
        lassign $period start mean
        lappend starts $start
        lappend oks [expr {abs($mean) <= 0.040}]
    }
    post::settled 4n $starts $oks [lindex $t end] 0.0
}
