# function: carrier amplitude at each ambient level of one record
source [file join [file dirname [info script]] common.tcl]

set carrier 10e3

# the last millisecond before each step
set windows {4n 2e-3 3e-3 100n 6e-3 7e-3 4u 10e-3 11e-3}

post::run {
    set plot [post::plot function.raw]
    set t [raw::scale $plot]
    set out [raw::vector $plot out]

    set amplitudes {}
    foreach {name from to} $windows {
        set amplitude [expr {1000.0 * [measure::amplitude $t $out $carrier $from $to]}]
        post::figure carrier_$name $amplitude
        lappend amplitudes $amplitude
    }
    post::figure carrier_min [measure::worst $amplitudes min]
}
