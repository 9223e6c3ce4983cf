# sweep: gain, THD and the vout window at each ambient level
source [file join [file dirname [info script]] common.tcl]

set carrier 10e3

# last millisecond of each 4 ms run
set from 3e-3
set to 4e-3

# levels in the order of benches/sweep.sp, with the photocurrent in nA
set levels {4n 4 10n 10 20n 20 40n 40 100n 100 200n 200 400n 400 1u 1000
    2u 2000 4u 4000 10u 10000 20u 20000}

post::run {
    set index 0
    foreach {name current} $levels {
        incr index
        set plot [post::plot sweep$index.raw]
        set t [raw::scale $plot]
        set out [raw::vector $plot out]

        set amplitude [measure::amplitude $t $out $carrier $from $to]
        post::figure gain_$name [expr {1000.0 * $amplitude / (0.2 * $current)}]
        post::figure thd_$name [measure::thd $t $out $carrier $from $to]

        lassign [post::window $t [raw::vector $plot xdut.vout] [raw::vector $plot xdut.vgn] $from $to] level low high
        post::figure vgn_$name $level
        post::figure vout_min_$name $low
        post::figure vout_max_$name $high
    }
}
