# offset_servo: averager and trim between the two comparators, C_s arrays on either side, XCA below
# with the comparator loads in columns beside it

source [file join [file dirname [info script]] common.tcl]
load offset_servo -silent

set pair [device sg13_lv_nmos w 1 l 4 nf 2 conn_gates 0 viagate 0]
set chain [device sg13_lv_nmos w 0.15 l 0.13 nf 10 conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0]
# The PCell's joined gate strip would pass too close to the 0.15 um drains
# (M1.b), so the load gates are left apart and joined on Metal2.
set load [device sg13_lv_pmos w 0.15 l 10 nf 2 conn_gates 0 botc 0 viagate 0 viasrc 0 viadrn 0]

proc strap {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc vertical {x y1 y2} {
    rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Metal1 of a lone contact, grown to the minimum area away from the gate strip
proc pad {x y1 y2 {half 0.15}} {
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Load columns beside XCA, two series units each, turned so that the gates
# run along the column. Column k holds units A and B of load 1 (k = 0),
# units A and B of load 2 (k = 1), units D and C of load 2 (k = 2) and
# units D and C of load 1 (k = 3), so both loads share one centroid.
set column_y -29.0
proc column_x {side k} {
    return [expr {$side * (16.4 + 1.2 * $k)}]
}

# the diode net comes down over column 0's top contact
proc load_trunk {side} {
    return [expr {[column_x $side 0] - 0.1}]
}

# One comparator, with its output drain outermost and its tail chain running
# inwards under the pair and back in a second row
proc comparator {side name outer_trunk inner_trunk} {
    global pair chain
    set x [expr {13.0 * $side}]
    set out [expr {$x + 4.41 * $side}]
    set diode [expr {$x - 4.41 * $side}]
    place $pair xnc$name $x 9.0
    place $chain xnt${name}_1 [expr {$x - 2.85 * $side}] 6.6
    place $chain xnt${name}_2 [expr {$x - 2.85 * $side}] 5.55

    # output drain to the C_s trunk, diode drain over to the load columns
    rect m2 [expr {$x + 4.28 * $side}] 7.9 [expr {$x + 4.54 * $side}] 9.55
    rect m2 [expr {$x - 4.28 * $side}] 8.53 [expr {$x - 4.54 * $side}] 11.7
    strap $x 6.4 9.0
    stack 2 4 $out 8.1
    via 2 $diode 11.5
    rect m3 $diode 11.4 [load_trunk $side] 11.6

    # input gates down to their trunks on Metal4
    foreach offset {2.19 -2.19} trunk [list $outer_trunk $inner_trunk] {
        set gate [expr {$x + $offset * $side}]
        stack 1 3 $gate 8.28
        vertical $gate $trunk 8.28
        stack 3 4 $gate $trunk
    }

    # tail chain: ends contacted, inner nodes padded, rows joined at the inner end
    via 1 $x 6.4
    via 1 $x 5.35
    strap $x 4.6 5.35
    set end [expr {$x - 5.7 * $side}]
    via 1 $end 6.4
    via 1 $end 5.35
    strap $end 5.35 6.4
    for {set node 1} {$node < 10} {incr node} {
        pad [expr {$x - 0.57 * $node * $side}] 6.185 6.545 0.13
        pad [expr {$x - 0.57 * $node * $side}] 5.135 5.495 0.13
    }
    rect m1 $end 6.755 [expr {$x - 6.5 * $side}] 6.915
    rect m1 $end 5.705 [expr {$x - 6.5 * $side}] 5.865
    rect m1 [expr {$x - 6.5 * $side}] 5.705 [expr {$x - 6.7 * $side}] 6.915
    stack 1 3 [expr {$x - 6.3 * $side}] 6.835
}

# comparators and the avg_out, avg_ref and nbias trunks
comparator -1 a 3.0 2.2
comparator 1 b 2.2 3.0
vertical -6.7 1.9 6.835
vertical 6.7 3.8 6.835
foreach x {-6.7 6.7} {
    stack 3 4 $x 3.8
}
rect m4 -6.9 3.6 6.9 4.0
rect m4 -15.39 2.8 11.01 3.2
rect m4 -11.01 2.0 15.39 2.4

# trim stack N7, ND7, ND5, N5A on one diffusion
# At this pitch a diode's strap to its source would touch the next gate's
# contact, so the diodes are contacted on top and N7 and N5A underneath.
place [device sg13_lv_nmos w 0.3 l 0.13 nf 1 topc 0 viagate 0 viasrc 0] xn7 -0.765 8.905
place [device sg13_lv_nmos w 0.3 l 0.13 nf 1 botc 0 viagate 0 viadrn 0] xnd7 -0.255 9.095
place [device sg13_lv_nmos w 0.3 l 0.13 nf 1 botc 0 viagate 0 viasrc 0] xnd5 0.255 9.095
place [device sg13_lv_nmos w 0.3 l 0.13 nf 1 topc 0 viagate 0 viadrn 0] xn5a 0.765 8.905
foreach side {-1 1} {
    rect m1 [expr {0.38 * $side}] 8.92 [expr {0.64 * $side}] 9.45
    rect m1 [expr {0.125 * $side}] 9.29 [expr {0.64 * $side}] 9.45
    pad [expr {1.02 * $side}] 8.895 9.3
    rect m1 [expr {0.635 * $side}] 7.9 [expr {0.895 * $side}] 8.71
    stack 1 4 [expr {0.765 * $side}] 8.1
    rect m4 [expr {0.765 * $side}] 7.9 [expr {20.0 * $side}] 8.3
}
pad 0 8.7 9.105
strap 0 7.4 9.0
rect m2 -0.355 7.25 0.865 7.55

# trim mirrors P7 and P5
set trim_mirror [device sg13_lv_pmos w 0.3 l 0.5 nf 2 conn_gates 1 botc 0 viagate 0]
place $trim_mirror xp7 -1.9 12.095
place $trim_mirror xp5 1.9 12.095
foreach side {-1 1} {
    rect m1 [expr {0.87 * $side}] 11.895 [expr {1.17 * $side}] 12.45
    pad [expr {1.9 * $side}] 11.745 12.105
    pad [expr {2.78 * $side}] 11.745 12.105
    strap [expr {1.9 * $side}] 12.095 14.0
    strap [expr {1.02 * $side}] 8.855 12.145
}

# NT chain under the stack, vss at its left end and trim_tail at its right
place [device sg13_lv_nmos w 0.15 l 0.13 nf 13 conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0] xnt 0.405 5.55
for {set node 1} {$node < 13} {incr node} {
    pad [expr {-3.3 + 0.57 * $node}] 5.135 5.495 0.13
}
rect m1 -3.43 4.6 -3.17 5.495
via 1 4.11 5.35
strap 4.11 5.35 7.4
via 2 4.11 7.4
rect m3 0.6 7.3 4.11 7.5
via 2 0.6 7.4
rect m1 -4.1 5.705 -3.3 5.865
rect m1 -4.1 5.705 -3.7 6.2
stack 1 3 -3.9 6.2
rect m3 -3.9 6.1 -1.6 6.3

# N5 mirror
place [device sg13_lv_nmos w 0.3 l 0.13 nf 2 conn_gates 1 botc 0 viagate 0] xn5 2.27 6.6
rect m1 2.63 6.4 2.93 6.955
pad 1.76 6.28 6.61
pad 2.27 6.28 6.61
strap 2.27 4.6 6.6
strap 2.78 6.6 12.095

# trim output on Metal4
strap -2.78 5.3 12.095
rect m2 1.66 5.3 1.86 6.6
stack 2 4 -2.78 5.5
stack 2 4 1.66 5.5
rect m4 -2.98 5.3 1.86 5.7

# NB and NAT, sources up to vss, drains down to nbias and avg_tail
set tail_source [device sg13_lv_nmos w 0.15 l 0.13 nf 20 conn_gates 1 botc 0 viagate 0]
place $tail_source xnb -6.2 3.0
place $tail_source xnat 6.2 3.0
foreach center {-6.2 6.2} {
    for {set region 0} {$region <= 20} {incr region} {
        set x [expr {$center - 5.7 + 0.57 * $region}]
        pad $x 2.66 2.97
        if {$region % 2} {
            strap $x 1.9 3.0
        } else {
            strap $x 3.0 4.6
        }
    }
}
rect m1 -0.6 3.155 0.6 3.315
rect m1 -12.7 3.155 -11.9 3.315
via 1 -12.5 3.235
rect m2 -12.6 1.7 -12.4 3.235
rect m2 -14.89 1.7 -0.97 2.1
rect m2 -0.1 1.7 11.43 2.1
stack 2 3 -6.7 1.9

# averager pair XNA1/XNA2 over the loads XPA1/XPA2 and XPAR
place [device sg13_lv_nmos w 1 l 1 nf 2 conn_gates 0 viagate 0] xna 0 0.5
place [device sg13_lv_pmos w 1 l 2 nf 2 conn_gates 0 viagate 0] xpa 0 -2.5
place [device sg13_lv_pmos w 1 l 2 nf 8 conn_gates 1 viagate 0] xpar 0 -5.5
strap 0 0.5 1.9
strap 0 -5.5 -2.5
foreach x {-4.76 0 4.76} {
    rect m1 [expr {$x - 0.15}] -5.07 [expr {$x + 0.15}] -4.86
}
rect m1 -9.67 -5.07 -9.37 -4.7
rect m1 9.37 -5.07 9.67 -4.7
foreach x {-7.14 -2.38 2.38 7.14} {
    strap $x -7.5 -5.5
}
foreach side {-1 1} {
    rect m2 [expr {1.28 * $side}] -1.15 [expr {1.48 * $side}] 0.5
    rect m2 [expr {1.28 * $side}] -1.15 [expr {3.6 * $side}] -0.85
    rect m2 [expr {2.28 * $side}] -2.5 [expr {2.48 * $side}] -0.85
    stack 2 3 [expr {3.4 * $side}] -1.0
    rect m1 [expr {2.0 * $side}] -2.3 [expr {2.53 * $side}] -1.7
}
stack 3 4 -3.4 3.0
stack 3 4 3.4 2.2
vertical -3.4 -11.3 3.0
vertical 3.4 -10.0 2.2

# vout and vgn to the sides on Metal4, vgn also up to the NT gate
stack 1 4 -0.69 1.22
rect m4 -19.5 1.02 -0.69 1.42
stack 1 4 0.69 -0.22
stack 3 4 -1.6 -0.22
rect m4 -1.6 -0.42 19.5 -0.02
vertical -1.6 -0.22 6.3

# XPB, left of the roof
place [device sg13_lv_pmos w 0.5 l 2 nf 1 viagate 0] xpb -13.5 -5.5
strap -14.69 -5.5 1.9
strap -12.31 -7.5 -5.5
stack 1 3 -13.5 -5.97
rect m3 -13.7 -6.17 -6.8 -5.77

# supplies, wells and ties
rect m2 -19.4 13.7 19.4 14.3
rect m2 -19.0 4.3 19.0 4.9
rect m2 -19.4 -7.8 19.4 -7.2
rect nwell -18.9 11.0 18.9 14.6
rect nwell -15.2 -8.3 10.6 -1.3
tie nsc nsd -18.2 18.2 14.0
tie psc psd -18.5 18.5 4.6
tie nsc nsd -14.6 9.9 -7.5

# C_s arrays, gate7 on the left and gate5 on the right
# The bottom plates are joined on Metal5 and the top plates on TopMetal1,
# which drops to vdd at the inner top corner.
set unit [device cap_cmim w 30 l 30]
foreach side {-1 1} name {7 5} {
    set count 0
    foreach row {0 -31.8} {
        foreach column {0 1 2} {
            place $unit xcs$name[string index ABCDEF $count] \
                [expr {$side * (36.2 + 31.8 * $column)}] $row
            incr count
        }
    }
    rect m5 [expr {20.6 * $side}] -47.4 [expr {115.4 * $side}] 15.6
    rect m6 [expr {21.4 * $side}] -46.6 [expr {114.6 * $side}] 14.8
    rect m6 [expr {18.2 * $side}] 12.4 [expr {21.6 * $side}] 14.8
    set corner [expr {19.2 * $side}]
    stack 2 5 $corner 14.0
    rect via5 [expr {$corner - 0.31}] 13.69 [expr {$corner + 0.31}] 14.31
    vertical $corner -17.3 14.0
    stack 2 3 $corner -7.5
    rect m5 [expr {19.6 * $side}] 7.7 [expr {20.7 * $side}] 8.5
    stack 4 5 [expr {19.8 * $side}] 8.1
}

# XCA, top plate to avg_out and bottom plate to avg_ref
place $unit xca 0 -31.8
stack 3 5 -3.4 -11.3
rect via5 -3.71 -11.61 -3.09 -10.99
rect m6 -4.4 -18.0 -2.4 -10.3
stack 3 5 3.4 -10.0
rect m5 2.9 -16.5 3.9 -9.8

# comparator loads
foreach side {-1 1} name {a b} {
    set top [expr {$column_y + 10.44}]
    set bottom [expr {$column_y - 10.44}]
    for {set k 0} {$k < 4} {incr k} {
        set x [column_x $side $k]
        box values 0 0 0 0
        set instance [getcell $load 90 child 0 0 parent [um $x] [um $column_y]]
        select cell $instance
        identify xpc${name}_$k
        select clear

        # inner node padded, gates to Metal2
        rect m1 [expr {$x - 0.5}] [expr {$column_y - 0.13}] [expr {$x - 0.02}] [expr {$column_y + 0.13}]
        foreach offset {-5.0 5.0} {
            via 1 [expr {$x + 0.205}] [expr {$column_y + $offset}]
        }
        rect m2 [expr {$x + 0.105}] [expr {$column_y - 5.0}] [expr {$x + 0.305}] [expr {$column_y + 5.0}]
    }
    set inner [column_x $side 0]
    set outer [column_x $side 3]
    rect m2 [expr {min($inner, $outer) - 0.3}] [expr {$column_y - 0.15}] \
        [expr {max($inner, $outer) + 0.305}] [expr {$column_y + 0.15}]

    # diode node: column 0 top and all gates
    set trunk [load_trunk $side]
    stack 1 3 $trunk [expr {$top + 0.3}]
    vertical $trunk $column_y 11.6
    via 2 $trunk $column_y

    # output: column 1 top out to the C_s plate
    set output [expr {[column_x $side 1] - 0.1}]
    set plate [expr {20.9 * $side}]
    stack 1 3 $output [expr {$top + 0.3}]
    rect m3 $output [expr {$top + 0.2}] $plate [expr {$top + 0.4}]
    stack 3 5 $plate [expr {$top + 0.3}]

    # columns 2 and 3 to vdd through the well ties at both ends
    set tie_y -17.3
    set low_tie_y [expr {$bottom - 1.1}]
    set left [expr {min($inner, $outer) - 0.3}]
    set right [expr {max($inner, $outer) + 0.2}]
    foreach y [list $tie_y $low_tie_y] {
        tie nsc nsd $left $right $y
        rect m2 [expr {$left - 0.05}] [expr {$y - 0.15}] [expr {$right + 0.05}] [expr {$y + 0.15}]
    }
    via 2 [expr {19.2 * $side}] $tie_y
    set rail [expr {$side > 0 ? 20.75 : -20.8}]
    rect m2 [expr {$rail - 0.1}] $low_tie_y [expr {$rail + 0.1}] $tie_y
    rect m2 [expr {min($rail, $right) - 0.1}] [expr {$low_tie_y - 0.15}] [expr {max($rail, $left) + 0.1}] [expr {$low_tie_y + 0.15}]
    rect m2 [expr {min($rail, $right) - 0.1}] [expr {$tie_y - 0.15}] [expr {max($rail, $left) + 0.1}] [expr {$tie_y + 0.15}]
    foreach k {2 3} {
        set contact [expr {[column_x $side $k] - 0.1}]
        rect m1 [expr {$contact - 0.1}] [expr {$top - 0.13}] [expr {$contact + 0.08}] $tie_y
    }

    # bottoms: columns 1 and 2 on Metal1, columns 0 and 3 on Metal3
    set first [expr {[column_x $side 1] - 0.1}]
    set second [expr {[column_x $side 2] - 0.1}]
    foreach contact [list $first $second] {
        rect m1 [expr {$contact - 0.1}] [expr {$bottom - 0.6}] [expr {$contact + 0.08}] [expr {$bottom + 0.13}]
    }
    rect m1 [expr {min($first, $second) - 0.1}] [expr {$bottom - 0.6}] \
        [expr {max($first, $second) + 0.08}] [expr {$bottom - 0.4}]
    set near [expr {$inner - 0.1}]
    set far [expr {$outer - 0.1}]
    stack 1 3 $near [expr {$bottom - 0.3}]
    stack 1 3 $far [expr {$bottom - 0.3}]
    rect m3 $near [expr {$bottom - 0.4}] $far [expr {$bottom - 0.2}]

    rect nwell [expr {min($inner, $outer) - 0.8}] [expr {$low_tie_y - 0.5}] \
        [expr {max($inner, $outer) + 0.6}] -16.8
}

# ports
pin vdd m2 18.9 14.0
pin vss m2 18.8 4.6
pin vout m4 -19.0 1.22
pin vgn m4 19.0 -0.22
pin trim m4 -0.5 5.5
pin vbp m3 -12.0 -5.97

select top cell
gds write offset_servo
quit -noprompt
