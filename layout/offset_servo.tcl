# offset_servo: averager and trim between the two comparators, C_s arrays on either side, XCA below

source [file join [file dirname [info script]] common.tcl]
load offset_servo -silent

set pair [device sg13_lv_nmos w 1 l 4 nf 2 conn_gates 0 viagate 0]
set chain [device sg13_lv_nmos w 0.15 l 0.13 nf 10 conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0]
# The PCell's joined gate strip would pass 0.12 um over the 0.15 um drains
# (M1.b). We draw the mirror gates apart and shortened, and join them with a
# bar of our own above them.
set mirror [device sg13_lv_pmos w 0.15 l 4 nf 2 conn_gates 0 botc 0 polycov 90 viagate 0]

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

# One comparator, with its output drain outermost and its tail chain running
# inwards under the pair
proc comparator {side name outer_trunk inner_trunk} {
    global pair chain mirror
    set x [expr {13.0 * $side}]
    set out [expr {$x + 4.41 * $side}]
    place $pair xnc$name $x 9.0
    place $mirror xpc$name $x 12.1
    place $chain xnt$name [expr {$x - 2.85 * $side}] 6.6

    # mirror gates to a bar, and the bar to the diode drain
    foreach offset {2.2 -2.2} {
        set stub [expr {$x + $offset * $side}]
        rect m1 [expr {$stub - 0.1}] 12.225 [expr {$stub + 0.1}] 12.76
    }
    rect m1 [expr {$x + 2.3 * $side}] 12.6 [expr {$x - 4.59 * $side}] 12.76
    rect m1 [expr {$x - 4.29 * $side}] 11.895 [expr {$x - 4.59 * $side}] 12.76
    pad [expr {$x + 4.44 * $side}] 11.7 12.105
    pad $x 11.7 12.105

    # drains to the mirror, source to vdd and the tail chain
    rect m2 [expr {$x + 4.28 * $side}] 7.9 [expr {$x + 4.54 * $side}] 12.145
    rect m2 [expr {$x - 4.28 * $side}] 8.53 [expr {$x - 4.54 * $side}] 12.145
    strap $x 12.1 14.0
    strap $x 6.4 9.0
    stack 2 4 $out 8.1

    # input gates down to their trunks on Metal4
    foreach offset {2.19 -2.19} trunk [list $outer_trunk $inner_trunk] {
        set gate [expr {$x + $offset * $side}]
        stack 1 3 $gate 8.28
        vertical $gate $trunk 8.28
        stack 3 4 $gate $trunk
    }

    # tail chain: ends contacted, inner nodes padded
    via 1 $x 6.4
    set end [expr {$x - 5.7 * $side}]
    via 1 $end 6.4
    strap $end 4.6 6.4
    for {set node 1} {$node < 10} {incr node} {
        pad [expr {$x - 0.57 * $node * $side}] 6.185 6.545 0.13
    }
    rect m1 $end 6.755 [expr {$x - 6.5 * $side}] 6.915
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

# NT under the stack, N5 mirror beside it
place [device sg13_lv_nmos w 0.3 l 0.13 nf 3 conn_gates 1 botc 0 viagate 0] xnt 0 6.6
foreach x {-0.765 -0.255 0.255 0.765} {
    pad $x 6.28 6.61
}
foreach x {-0.765 0.255} {
    strap $x 4.6 6.6
}
foreach x {-0.255 0.765} {
    strap $x 6.6 7.55
}
rect m1 -1.8 6.795 -0.765 6.955
stack 1 3 -1.6 6.875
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
rect m2 -12.7 1.7 -0.97 2.1
rect m2 -0.1 1.7 11.43 2.1
stack 2 3 -6.7 1.9

# averager pair XNA1/XNA2 over the loads XPA1/XPA2 and XPAR
place [device sg13_lv_nmos w 1 l 1 nf 2 conn_gates 0 viagate 0] xna 0 0.5
place [device sg13_lv_pmos w 1 l 2 nf 2 conn_gates 0 viagate 0] xpa 0 -2.5
place [device sg13_lv_pmos w 1 l 2 nf 2 conn_gates 1 viagate 0] xpar 0 -5.5
strap 0 0.5 1.9
strap 0 -5.5 -2.5
rect m1 -0.15 -5.07 0.15 -4.86
foreach side {-1 1} {
    rect m2 [expr {1.28 * $side}] -1.15 [expr {1.48 * $side}] 0.5
    rect m2 [expr {1.28 * $side}] -1.15 [expr {3.6 * $side}] -0.85
    rect m2 [expr {2.28 * $side}] -2.5 [expr {2.48 * $side}] -0.85
    stack 2 3 [expr {3.4 * $side}] -1.0
    rect m1 [expr {2.0 * $side}] -2.3 [expr {2.53 * $side}] -1.7
    rect m2 [expr {2.28 * $side}] -7.5 [expr {2.48 * $side}] -5.5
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
vertical -1.6 -0.22 6.875

# XPB
place [device sg13_lv_pmos w 0.5 l 2 nf 1 viagate 0] xpb -6.0 -5.5
strap -7.19 -5.5 1.9
strap -4.81 -7.5 -5.5
stack 1 3 -6.0 -5.97
rect m3 -18.6 -6.17 -6.0 -5.77

# supplies, wells and ties
rect m2 -19.4 13.7 19.4 14.3
rect m2 -19.0 4.3 19.0 4.9
rect m2 -19.4 -7.8 19.4 -7.2
rect nwell -18.9 11.0 18.9 14.6
rect nwell -8.0 -8.3 3.3 -1.3
tie nsc nsd -18.2 18.2 14.0
tie psc psd -18.5 18.5 4.6
tie nsc nsd -7.4 2.7 -7.5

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
    vertical $corner -7.5 14.0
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

# ports
pin vdd m2 18.9 14.0
pin vss m2 18.8 4.6
pin vout m4 -19.0 1.22
pin vgn m4 19.0 -0.22
pin trim m4 -0.5 5.5
pin vbp m3 -18.0 -5.97

select top cell
gds write offset_servo
quit -noprompt
