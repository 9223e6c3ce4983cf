# current_filter: filter capacitor array with the filter pair, N4, N6 and the output floor in its open corner

source [file join [file dirname [info script]] common.tcl]
load current_filter -silent

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# filter capacitor
# Twenty-three units fill four columns of six but for the bottom right
# place, which holds the transistors. The generator joins its units only
# within a column, so Metal5 in the gaps joins the bottom plates and a
# TopMetal1 strap 2 um above the top row joins the top plates.
set unit_pitch 31.8
set pair_x [expr {-$unit_pitch / 2.0}]
set left_x [expr {-1.5 * $unit_pitch}]
set single_x [expr {1.5 * $unit_pitch}]
set pair [device cap_cmim w 30 l 30 nx 2 ny 6]
set column [device cap_cmim w 30 l 30 nx 1 ny 6]
set single [device cap_cmim w 30 l 30 nx 1 ny 5]
place $pair xc_0 0 0
place $column xc_2 $left_x 0
place $single xc_1 $single_x [expr {$unit_pitch / 2.0}]
set array_top [expr {3 * $unit_pitch}]
set array_bottom [expr {-3 * $unit_pitch}]
set single_bottom [expr {-2 * $unit_pitch}]
foreach x [list [expr {-$unit_pitch}] 0] {
    rect m5 [expr {$x - 0.3}] [expr {$array_bottom + 0.3}] [expr {$x + 0.3}] [expr {$array_top - 0.3}]
}
rect m5 [expr {$unit_pitch - 0.3}] [expr {$single_bottom + 0.3}] [expr {$unit_pitch + 0.3}] [expr {$array_top - 0.3}]
set strap_y [expr {$array_top + 1.7}]
rect m6 [expr {$left_x - 0.82}] [expr {$strap_y - 0.82}] [expr {$single_x + 0.82}] [expr {$strap_y + 0.82}]
foreach x [list $left_x $pair_x [expr {-$pair_x}] $single_x] {
    rect m6 [expr {$x - 0.82}] [expr {$array_top - 0.4}] [expr {$x + 0.82}] $strap_y
}

# filter pair: dummy, six N2, N1, seven N2, dummy
# Every finger has its own diffusion (doverlap 0), so N1's drain sits
# between two sources and never beside an N2 drain. An odd count of N2
# fingers leaves their centroid 0.55 um to the right of N1.
set pitch 1.02
set row_x [expr {$single_x + 0.255}]
set row_y [expr {$single_bottom - 5.4}]
set order {dummy n2 n2 n2 n2 n2 n2 n1 n2 n2 n2 n2 n2 n2 n2 dummy}
set filter [device sg13_lv_nmos w 0.3 l 0.13 nf 16 topc 1 botc 0 conn_gates 0 viagate 0 doverlap 0]
place $filter xn12 $row_x $row_y

# rows of the wiring, from the device's contact and gate pads
set pad_low [expr {$row_y - 0.3}]
set pad_mid [expr {$row_y - 0.095}]
set gate_low [expr {$row_y + 0.195}]
set gate_top [expr {$row_y + 0.355}]
set strap_low [expr {$row_y + 0.545}]
set strap_high [expr {$row_y + 0.705}]
set vss_y [expr {$row_y + 1.6}]
set vout_y [expr {$row_y - 1.1}]
set tap_y [expr {$row_y + 3.0}]

# N6 and N4 beside the pair, with their contacts in line with its own
set n6_x [expr {$row_x + 9.0}]
set n4_x [expr {$row_x + 10.5}]
place [device sg13_lv_nmos w 0.15 l 0.13 nf 1 topc 1 botc 0 conn_gates 0 viagate 0] xn6 $n6_x [expr {$row_y + 0.04}]
place [device sg13_lv_nmos w 0.15 l 0.13 nf 1 topc 0 botc 1 conn_gates 0 viagate 0] xn4 $n4_x [expr {$row_y - 0.23}]

# Contact pads of a 0.3 um finger fall short of the Metal1 minimum
# area, so each one not otherwise joined is grown downwards.
for {set finger 0} {$finger < 16} {incr finger} {
    set kind [lindex $order $finger]
    set x [expr {$row_x + ($finger - 7.5) * $pitch}]
    set source [expr {$x - 0.255}]
    set drain [expr {$x + 0.255}]
    if {$kind eq "dummy"} {
        # gate, drain and source to vss
        set inner [expr {$finger == 0 ? $drain : $source}]
        set outer [expr {$finger == 0 ? $source : $drain}]
        rect m1 [expr {$inner - 0.15}] $pad_low [expr {$inner + 0.15}] $gate_top
        rect m1 [expr {$outer - 0.15}] $pad_low [expr {$outer + 0.15}] $row_y
        stub $source $pad_mid $vss_y
        stub $drain $pad_mid $vss_y
        continue
    }
    rect m1 [expr {$x - 0.13}] $gate_low [expr {$x + 0.13}] $strap_high
    rect m1 [expr {$source - 0.15}] $pad_low [expr {$source + 0.15}] $row_y
    stub $source $pad_mid $vss_y
    if {$kind eq "n1"} {
        # diode: drain to the gate strap, and up to the array on Metal3
        rect m1 [expr {$drain - 0.15}] $pad_low [expr {$drain + 0.15}] $strap_high
        stub $drain $pad_mid [expr {$row_y + 0.8}]
        via 2 $drain [expr {$row_y + 0.8}]
        set vgn_x $drain
    } else {
        rect m1 [expr {$drain - 0.15}] $pad_low [expr {$drain + 0.15}] $row_y
        stub $drain $vout_y $pad_mid
    }
}
set first [expr {$row_x - 6.5 * $pitch}]
set last [expr {$row_x + 7.5 * $pitch}]
rect m1 [expr {$first - 0.13}] $strap_low [expr {$n4_x - 0.135}] $strap_high

# N6: drain and gate on vgn, source on vout
rect m1 [expr {$n6_x - 0.435}] [expr {$row_y - 0.2}] [expr {$n6_x - 0.135}] $strap_high
rect m1 [expr {$n6_x - 0.435}] $gate_low [expr {$n6_x + 0.13}] $strap_high
rect m1 [expr {$n6_x + 0.135}] $pad_low [expr {$n6_x + 0.435}] $row_y
rect m2 [expr {$n6_x - 0.385}] $pad_mid [expr {$n6_x - 0.185}] [expr {$row_y + 0.6}]
stub [expr {$n6_x + 0.285}] $vout_y $pad_mid

# N4: source on vgn, gate on vout, drain on vdd
rect m1 [expr {$n4_x - 0.435}] [expr {$row_y - 0.2}] [expr {$n4_x - 0.135}] $strap_high
rect m1 [expr {$n4_x + 0.135}] [expr {$row_y - 0.2}] [expr {$n4_x + 0.435}] [expr {$row_y + 0.2}]
rect m2 [expr {$n4_x - 0.385}] $pad_mid [expr {$n4_x - 0.185}] [expr {$row_y + 0.6}]
rect m1 [expr {$n4_x - 0.13}] $vout_y [expr {$n4_x + 0.13}] [expr {$row_y - 0.385}]
via 1 $n4_x $vout_y
stub [expr {$n4_x + 0.285}] $pad_mid $vss_y
rect m2 [expr {$n4_x + 0.185}] [expr {$vss_y - 0.3}] [expr {$n4_x + 0.785}] [expr {$vss_y + 0.3}]

# vss bus and substrate tie, joined to the bottom plates
set vss_x [expr {$unit_pitch + 1.3}]
rect m2 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$last + 0.65}] [expr {$vss_y + 0.3}]
tie psc psd [expr {$first - 1.4}] [expr {$last - 0.1}] $vss_y
stack 2 5 $vss_x $vss_y
rect m5 [expr {$unit_pitch - 0.5}] [expr {$vss_y - 0.4}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.4}]

# vgn up to the end of the single column's top plate strap
rect m3 [expr {$vgn_x - 0.15}] [expr {$row_y + 0.8}] [expr {$vgn_x + 0.15}] $tap_y
stack 3 5 $vgn_x $tap_y
rect via5 [expr {$vgn_x - 0.31}] [expr {$tap_y - 0.31}] [expr {$vgn_x + 0.31}] [expr {$tap_y + 0.31}]
rect m6 [expr {$vgn_x - 0.82}] [expr {$tap_y - 0.82}] [expr {$vgn_x + 0.82}] [expr {$single_bottom + 0.2}]

# output floor C18 under the vout bus, bottom plate to the single column
# The vout bus is kept narrow, because the capacitance on vout sets the
# 4 nA gain.
set floor_x [expr {$row_x + 6.0}]
set floor_y [expr {$row_y - 7.0}]
rect m2 [expr {$first + 0.105}] [expr {$vout_y - 0.15}] [expr {$n4_x + 0.15}] [expr {$vout_y + 0.15}]
place [device cap_cmim w 8 l 8] xc18 $floor_x $floor_y
stack 2 5 $floor_x $vout_y
rect via5 [expr {$floor_x - 0.31}] [expr {$vout_y - 0.31}] [expr {$floor_x + 0.31}] [expr {$vout_y + 0.31}]
rect m6 [expr {$floor_x - 0.82}] [expr {$floor_y + 3.6}] [expr {$floor_x + 0.82}] [expr {$vout_y + 0.82}]
rect m5 [expr {$floor_x + 3.6}] [expr {$floor_y + 4.4}] [expr {$floor_x + 4.6}] [expr {$single_bottom + 0.5}]

# ports
pin vdd m2 [expr {$n4_x + 0.6}] $vss_y
pin vss m2 [expr {$vss_x + 1.5}] $vss_y
pin vgn m3 $vgn_x [expr {$row_y + 2.2}]
pin vout m2 $row_x $vout_y

select top cell
gds write current_filter
quit -noprompt
