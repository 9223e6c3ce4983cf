# input_mirror: mirror row over the leg, law chain beside the NMOS turnaround, coupling capacitors below

source [file join [file dirname [info script]] common.tcl]
load input_mirror -silent

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Every finger sits on its own diffusion (doverlap 0), because P0, P1 and
# P2 have odd finger counts. The order is symmetric about P1 but for the
# three places on either side of it, which keeps both centroids on P1.
set order {dummy pc1 pc2 pc2 pc1 p0 p2 p2 p0 p0 p2 p2 p0 p0 p2 p0 p2 p2 p1
           p0 p0 p2 p2 p0 p0 p2 p2 p0 p0 p2 p2 p0 pc1 pc2 pc2 pc1 dummy}
set pitch 1.39
set contact 0.44
set mirror [device sg13_lv_pmos w 1 l 0.5 nf 37 conn_gates 1 viagate 0 doverlap 0]
place $mirror xmirror 0 0
set edge [expr {18 * $pitch + 0.59}]

# mirror buses
set vdd_y 1.8
array set drain_y {p1 -1.6 p2 -2.4 pc1 -3.2 pc2 -4.0 p0 -4.8}
set vdd_x [expr {18 * $pitch + $contact}]
set copy_x -22.5
set mid_x 26.74
set pd_x -24.5

# mirror wiring, with P0's drains tied to the gate strap on Metal1
for {set finger 0} {$finger < 37} {incr finger} {
    set kind [lindex $order $finger]
    set x [expr {($finger - 18) * $pitch}]
    set source [expr {$x - $contact}]
    set drain [expr {$x + $contact}]
    stub $source 0 $vdd_y
    if {$kind eq "dummy"} {
        # drain and gate to vdd as well
        stub $drain 0 $vdd_y
        rect m1 [expr {$source - 0.15}] 0.3 [expr {$source + 0.15}] 0.8
        continue
    }
    stub $drain $drain_y($kind) 0
    via 2 $drain $drain_y($kind)
    lappend drains($kind) $drain
    if {$kind eq "p0"} {
        rect m1 [expr {$drain - 0.15}] -0.64 [expr {$drain + 0.15}] -0.43
    }
}
rect m1 [expr {-17 * $pitch - 0.44}] -0.8 [expr {17 * $pitch + 0.44}] -0.64
rect m2 [expr {-$edge}] [expr {$vdd_y - 0.3}] $edge [expr {$vdd_y + 0.3}]
tie nsc nsd -24.5 24.5 $vdd_y
foreach kind {p1 p2 pc1 pc2 p0} {
    set xs [lsort -real $drains($kind)]
    track $drain_y($kind) [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
}
track $drain_y(p1) -1.0 2.0
track $drain_y(pc2) 22.0 [expr {$mid_x + 0.15}]
track $drain_y(p0) [expr {$pd_x - 0.15}] 0

# leg rows, sharing one vdd bus
set leg_x -8.0
set leg_pitch 0.88
set row_b -6.6
set row_c -10.2
set leg_vdd_y -8.4
set pd_up -5.6
set pd_down -12.0
set leg [device sg13_lv_pmos w 1 l 0.5 nf 39 conn_gates 1 viagate 0]
place $leg xleg_0 $leg_x $row_b
place $leg xleg_1 $leg_x $row_c
for {set region 0} {$region <= 39} {incr region} {
    set x [expr {$leg_x + ($region - 19.5) * $leg_pitch}]
    if {$region % 2} {
        stub $x $row_b $pd_up
        via 2 $x $pd_up
        stub $x $pd_down $row_c
        via 2 $x $pd_down
    } else {
        stub $x $row_c $row_b
    }
}
set leg_end [expr {$leg_x + 19.5 * $leg_pitch}]
track $pd_up [expr {$pd_x - 0.15}] [expr {$leg_end + 0.15}]
track $pd_down [expr {$pd_x - 0.15}] [expr {$leg_end + 0.15}]
rect m3 [expr {$pd_x - 0.15}] $pd_up [expr {$pd_x + 0.15}] $drain_y(p0)
rect m2 [expr {-$edge}] [expr {$leg_vdd_y - 0.3}] [expr {$vdd_x + 0.4}] [expr {$leg_vdd_y + 0.3}]
tie nsc nsd -24.8 23.0 $leg_vdd_y

# leg gate straps out to the leggate column
set leggate_x -26.6
foreach y [list [expr {$row_b + 0.72}] [expr {$row_c + 0.72}]] {
    rect m1 $leggate_x [expr {$y - 0.08}] [expr {$leg_x - 19.5 * $leg_pitch}] [expr {$y + 0.08}]
    stack 1 3 $leggate_x $y
}
rect m3 [expr {$leggate_x - 0.2}] [expr {$row_c + 0.52}] [expr {$leggate_x + 0.2}] [expr {$row_b + 0.92}]

# vdd between the mirror and the leg
riser $vdd_x $leg_vdd_y $vdd_y
stack 2 4 $vdd_x $vdd_y
stack 2 4 $vdd_x $leg_vdd_y
rect nwell [expr {-$edge - 0.4}] [expr {$row_c - 0.9}] [expr {$edge + 0.4}] [expr {$vdd_y + 0.6}]

# D1 and B2 beside the leg, in the vdd well
set row_d -16.6
set well_tie_y [expr {$row_d + 1.8}]
set diode [device sg13_lv_pmos w 1 l 0.5 nf 4 conn_gates 1 viagate 0]
set d1_x 14.0
place $diode xd1 $d1_x $row_c
for {set region 0} {$region <= 4} {incr region} {
    set x [expr {$d1_x + ($region - 2) * $leg_pitch}]
    if {$region % 2} {
        stub $x $well_tie_y $row_c
        rect m1 [expr {$x - 0.15}] [expr {$row_c - 0.64}] [expr {$x + 0.15}] [expr {$row_c - 0.43}]
    } else {
        stub $x $row_c $leg_vdd_y
    }
}
set b2_x 22.0
set drive [device sg13_lv_pmos w 0.5 l 2 nf 1 conn_gates 0 viagate 0]
place $drive xb2 $b2_x $row_c
stub [expr {$b2_x - 1.19}] $row_c $leg_vdd_y
stub [expr {$b2_x + 1.19}] $well_tie_y $row_c
set vbp_x [expr {$b2_x + 2.5}]
set vbp_y [expr {$row_c + 0.47}]
rect m1 [expr {$b2_x + 0.98}] [expr {$row_c + 0.39}] $vbp_x [expr {$row_c + 0.55}]
stack 1 3 $vbp_x $vbp_y

# The turnaround is cut into groups of four fingers (vss, inner node, drain,
# inner node), so each series pair shares its inner node. The groups run
# M S T T S M twice, which puts the three pairs on one centroid.
set turn_x -8.0
set turn_pitch 0.51
set turn [device sg13_lv_nmos w 1 l 0.13 nf 48 conn_gates 1 viagate 0]
place $turn xturn $turn_x $row_d
set groups {m s t t s m m s t t s m}
array set inner_y [list m [expr {$row_d + 1.6}] s [expr {$row_d + 2.4}] t [expr {$row_d + 3.2}]]
array set outer_y [list m [expr {$row_d - 1.6}] s [expr {$row_d - 2.4}] t [expr {$row_d - 3.2}]]
set vss_y [expr {$row_d - 4.0}]
for {set region 0} {$region <= 48} {incr region} {
    set x [expr {$turn_x + ($region - 24) * $turn_pitch}]
    set group [lindex $groups [expr {$region / 4}]]
    if {$region % 4 == 0} {
        stub $x $vss_y $row_d
    } elseif {$region % 2} {
        stub $x $row_d $inner_y($group)
        via 2 $x $inner_y($group)
    } else {
        stub $x $outer_y($group) $row_d
        via 2 $x $outer_y($group)
    }
}
set turn_edge [expr {24 * $turn_pitch}]
foreach group {m s t} {
    track $inner_y($group) [expr {$turn_x - $turn_edge + 0.36}] [expr {$turn_x + $turn_edge - 0.36}]
}
rect m2 [expr {$turn_x - $turn_edge - 0.3}] [expr {$vss_y - 0.3}] 22.74 [expr {$vss_y + 0.3}]
tie psc psd [expr {$turn_x - 11.5}] [expr {$turn_x + 11.5}] $vss_y

# turnaround gates to copy
set gate_x [expr {$turn_x - $turn_edge - 1.26}]
rect m1 $gate_x [expr {$row_d - 0.8}] [expr {$turn_x - $turn_edge}] [expr {$row_d - 0.64}]
stack 1 3 $gate_x [expr {$row_d - 0.72}]
rect m3 [expr {$gate_x - 0.2}] $outer_y(m) [expr {$gate_x + 0.2}] [expr {$row_d - 0.72}]
track $outer_y(m) [expr {$copy_x - 0.2}] [expr {$turn_x + 11.37}]
riser $copy_x $outer_y(m) $drain_y(pc1)
via 3 $copy_x $outer_y(m)
via 3 $copy_x $drain_y(pc1)

# D2, D3 and F2, each in its own well tied to its source
proc diode_well {name x row tie_y drain_y} {
    global diode
    place $diode $name $x $row
    for {set region 0} {$region <= 4} {incr region} {
        set at [expr {$x + ($region - 2) * 0.88}]
        if {$region % 2} {
            stub $at $drain_y $row
            via 2 $at $drain_y
            rect m1 [expr {$at - 0.15}] [expr {$row - 0.64}] [expr {$at + 0.15}] [expr {$row - 0.43}]
        } else {
            stub $at $row $tie_y
        }
    }
    rect nwell [expr {$x - 2.6}] [expr {$row - 0.9}] [expr {$x + 2.6}] [expr {$tie_y + 0.5}]
    tie nsc nsd [expr {$x - 1.6}] [expr {$x + 1.6}] $tie_y
    rect m2 [expr {$x - 2.1}] [expr {$tie_y - 0.3}] [expr {$x + 2.1}] [expr {$tie_y + 0.3}]
}
set d2_x 14.0
set d3_x 28.5
diode_well xd2 $d2_x $row_d $well_tie_y $outer_y(s)
diode_well xd3 $d3_x $row_d $well_tie_y $outer_y(t)
track $outer_y(s) [expr {$turn_x - 9.33}] [expr {$d2_x + 1.03}]
track $outer_y(t) [expr {$turn_x - 7.29}] [expr {$d3_x + 1.03}]
riser $mid_x $well_tie_y $drain_y(pc2)
via 3 $mid_x $drain_y(pc2)
stack 2 4 $mid_x $well_tie_y

set f2_x 22.0
set follower [device sg13_lv_pmos w 1 l 0.5 nf 1 conn_gates 0 viagate 0]
place $follower xf2 $f2_x $row_d
stub [expr {$f2_x - $contact}] $row_d $well_tie_y
stub [expr {$f2_x + $contact}] $vss_y $row_d
rect nwell [expr {$f2_x - 2.2}] [expr {$row_d - 0.9}] [expr {$f2_x + 2.0}] [expr {$well_tie_y + 0.5}]
tie nsc nsd [expr {$f2_x - 1.0}] [expr {$f2_x + 1.0}] $well_tie_y
rect m2 [expr {$f2_x - 1.5}] [expr {$well_tie_y - 0.3}] [expr {$f2_x + 1.5}] [expr {$well_tie_y + 0.3}]

# The F2 gate leaves on Metal1 past the source strap, and the unused top pad
# is grown to the Metal1 minimum area.
set low_x [expr {$f2_x - 1.5}]
rect m1 $low_x [expr {$row_d - 0.8}] $f2_x [expr {$row_d - 0.64}]
stack 1 3 $low_x [expr {$row_d - 0.72}]
rect m3 [expr {$low_x - 0.2}] $outer_y(t) [expr {$low_x + 0.2}] [expr {$row_d - 0.72}]
rect m1 [expr {$f2_x - 0.23}] [expr {$row_d + 0.64}] [expr {$f2_x + 0.23}] [expr {$row_d + 0.9}]

# coupling capacitors
# The generator joins its units only within a column. Metal5 between the
# columns and a TopMetal1 strap above them join the two, and the strap sits
# 2 um above the plates for TM1.b and MIM.e.
set cap_y -55.8
set cap [device cap_cmim w 30 l 30 nx 2 ny 2]
place $cap xc 0 $cap_y
set strap_y [expr {$cap_y + 33.5}]
rect m5 -0.3 [expr {$cap_y - 31.5}] 0.3 [expr {$cap_y + 31.5}]
riser $pd_x $strap_y $pd_up
via 3 $pd_x $pd_up
via 3 $pd_x $pd_down
via 4 $pd_x $strap_y 0.4
rect via5 [expr {$pd_x - 0.31}] [expr {$strap_y - 0.31}] [expr {$pd_x + 0.31}] [expr {$strap_y + 0.31}]
rect m6 [expr {$pd_x - 0.82}] [expr {$strap_y - 0.82}] 16.72 [expr {$strap_y + 0.82}]
foreach side {-1 1} {
    rect m6 [expr {$side * 15.08}] [expr {$cap_y + 31.5}] [expr {$side * 16.72}] $strap_y
}

set legdrive_x 23.0
rect m5 [expr {$legdrive_x - 0.5}] [expr {$cap_y + 31.0}] [expr {$legdrive_x + 0.5}] [expr {$strap_y + 0.4}]
via 4 $legdrive_x $strap_y 0.4
riser $legdrive_x $strap_y $well_tie_y
stack 2 4 $legdrive_x $well_tie_y

# ports
pin vdd m2 0 $vdd_y
pin vss m2 $turn_x $vss_y
pin pd m3 0 $drain_y(p0)
pin vgn m3 1.0 $drain_y(p1)
pin vout m3 0 $drain_y(p2)
pin vsh m3 8.0 $outer_y(s)
pin mid m3 24.0 $drain_y(pc2)
pin vbp m3 $vbp_x $vbp_y
pin legdrive m2 $f2_x $well_tie_y
pin leggate m3 $leggate_x [expr {($row_b + $row_c) / 2.0 + 0.72}]

select top cell
gds write input_mirror
quit -noprompt
