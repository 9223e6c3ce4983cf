# carrier: gain, gain ratio and THD at the buffered output
source [file join [file dirname [info script]] common.tcl]

set carrier 10e3

# last millisecond of each 4 ms run
set from 3e-3
set to 4e-3

proc level {name} {
    set plot [post::plot carrier_$name.raw]
    return [list [raw::scale $plot] [raw::vector $plot out] \
        [raw::vector $plot xdut.vout] [raw::vector $plot xdut.vgn]]
}

# mean of vout less vgn over the window, in mV
proc offset {t vout vgn} {
    set difference [lmap a $vout b $vgn {expr {$a - $b}}]
    return [expr {1000.0 * [measure::mean $t $difference $::from $::to]}]
}

post::run {
    # carrier amplitude in, nA
    set inputs {4n_10 0.4 4n_20 0.8 4u_10 400.0 4u_20 800.0}

    foreach {name input} $inputs {
        lassign [level $name] t out vout vgn
        set amplitude [measure::amplitude $t $out $carrier $from $to]
        set gain($name) [expr {1000.0 * $amplitude / $input}]
        set thd($name) [measure::thd $t $out $carrier $from $to]
        set shift($name) [offset $t $vout $vgn]
        set window($name) [post::window $t $vout $vgn $from $to]
    }

    post::figure gain_4n $gain(4n_10)
    post::figure gain_4u $gain(4u_10)
    post::figure ratio_db [expr {20.0 * log10($gain(4n_10) / $gain(4u_10))}]
    post::figure thd_4n $thd(4n_20)
    post::figure thd_4u $thd(4u_20)
    post::figure gain_4n_20 $gain(4n_20)
    post::figure gain_4u_20 $gain(4u_20)
    post::figure thd_4n_10 $thd(4n_10)
    post::figure thd_4u_10 $thd(4u_10)
    post::figure vout_vgn_4n_20 $shift(4n_20)
    post::figure vout_vgn_4u_10 $shift(4u_10)
    foreach name {4n_20 4u_20} {
        lassign $window($name) level low high
        post::figure vgn_$name $level
        post::figure vout_min_$name $low
        post::figure vout_max_$name $high
    }
}
