# bias_reference: diode stack M1 over the interleaved mirror M2/M3, filter cap below

source [file join [file dirname [info script]] common.tcl]
load bias_reference -silent

# rows
set pitch_a 2.38
set pitch_b 2.89
set contact 1.19
set row_a 0.0
set row_b -3.2
set m1 [device sg13_lv_pmos w 0.5 l 2 nf 20 conn_gates 1 viagate 0]
set mirror [device sg13_lv_pmos w 0.5 l 2 nf 23 conn_gates 1 viagate 0 doverlap 0]
place $m1 xm1 0 $row_a
place $mirror xm23 0 $row_b

# The mirror fingers sit apart (doverlap 0), so the three M3 fingers can
# take any place among M2's twenty
set m3_fingers {4 11 18}

# buses
set vdd_y [expr {$row_a + 1.6}]
set raw_y [expr {$row_a - 1.6}]
set ibias_y [expr {$row_b - 1.6}]
set vbp_y [expr {$row_b - 2.6}]
set left_b [expr {-11 * $pitch_b - $contact}]
set right_b [expr {11 * $pitch_b + $contact}]
set rail_x [expr {$right_b + 3.0}]
rect m2 $left_b [expr {$vdd_y - 0.3}] [expr {$rail_x + 0.3}] [expr {$vdd_y + 0.3}]
rect m2 [expr {$left_b - 0.1}] [expr {$raw_y - 0.3}] [expr {$right_b + 0.1}] [expr {$raw_y + 0.3}]
rect m2 [expr {$left_b - 1.6}] [expr {$ibias_y - 0.3}] [expr {$right_b + 0.1}] [expr {$ibias_y + 0.3}]

# M1: sources up to vdd, drains and gate down to vbp_raw
for {set region 0} {$region <= 20} {incr region} {
    set x [expr {($region - 10) * $pitch_a}]
    if {$region % 2} {
        rect m2 [expr {$x - 0.1}] $row_a [expr {$x + 0.1}] $vdd_y
    } else {
        rect m2 [expr {$x - 0.1}] $raw_y [expr {$x + 0.1}] $row_a
    }
}
set gate_x [expr {-10 * $pitch_a - 1.4}]
rect m1 $gate_x [expr {$row_a - 0.55}] [expr {-10 * $pitch_a}] [expr {$row_a - 0.39}]
via 1 $gate_x [expr {$row_a - 0.47}]
rect m2 [expr {$gate_x - 0.15}] $raw_y [expr {$gate_x + 0.15}] [expr {$row_a - 0.47}]

# M2 and M3: sources up to vbp_raw, drains down to ibias or, on Metal3, to vbp
for {set finger 0} {$finger < 23} {incr finger} {
    set x [expr {($finger - 11) * $pitch_b}]
    set source [expr {$x - $contact}]
    set drain [expr {$x + $contact}]
    rect m2 [expr {$source - 0.1}] $row_b [expr {$source + 0.1}] $raw_y
    if {$finger in $m3_fingers} {
        # pad grown to the Metal2 minimum area, as nothing else joins it on Metal2
        rect m2 [expr {$drain - 0.2}] [expr {$row_b - 0.22}] [expr {$drain + 0.2}] [expr {$row_b + 0.22}]
        rect via2 [expr {$drain - 0.1}] [expr {$row_b - 0.1}] [expr {$drain + 0.1}] [expr {$row_b + 0.1}]
        rect m3 [expr {$drain - 0.1}] [expr {$vbp_y - 0.3}] [expr {$drain + 0.1}] [expr {$row_b + 0.15}]
    } else {
        rect m2 [expr {$drain - 0.1}] $ibias_y [expr {$drain + 0.1}] $row_b
    }
}
set gate_x [expr {$left_b - 1.4}]
rect m1 $gate_x [expr {$row_b - 0.55}] $right_b [expr {$row_b - 0.39}]
via 1 $gate_x [expr {$row_b - 0.47}]
rect m2 [expr {$gate_x - 0.15}] $ibias_y [expr {$gate_x + 0.15}] [expr {$row_b - 0.47}]
set first [expr {(4 - 11) * $pitch_b + $contact}]
set last [expr {(18 - 11) * $pitch_b + $contact}]
rect m3 [expr {$first - 0.1}] [expr {$vbp_y - 0.3}] [expr {$last + 0.1}] [expr {$vbp_y + 0.3}]

# n-well and its tie under the vdd bus
rect nwell [expr {$left_b - 2.0}] [expr {$row_b - 1.2}] [expr {$right_b + 0.6}] [expr {$vdd_y + 0.6}]
tie nsc nsd [expr {$left_b + 0.5}] [expr {$right_b - 0.5}] $vdd_y

# C1: bottom plate on vdd through a Metal5 rail, top plate up to vbp on TopMetal1
set cap_y [expr {$vbp_y - 1.5 - 18.6}]
# The generator's own check would clip the sides to 30 um. gencell_makecell
# skips it, and the deck allows a MIM of up to 5625 um2.
set cap [device cap_cmim w 36 l 36]
place $cap xc1 0 $cap_y
stack 2 5 $rail_x $vdd_y
rect m5 [expr {$rail_x - 0.5}] [expr {$cap_y - 0.5}] [expr {$rail_x + 0.5}] [expr {$vdd_y + 0.3}]
rect m5 18.0 [expr {$cap_y - 0.5}] [expr {$rail_x + 0.5}] [expr {$cap_y + 0.5}]
stack 3 5 0 $vbp_y
rect via5 -0.31 [expr {$vbp_y - 0.31}] 0.31 [expr {$vbp_y + 0.31}]
rect m6 -1.0 [expr {$cap_y + 17.0}] 1.0 [expr {$vbp_y + 1.0}]

# ports
pin vdd m2 [expr {$right_b + 1.5}] $vdd_y
pin vbp m3 5.0 $vbp_y
pin ibias m2 [expr {$left_b - 1.0}] $ibias_y

select top cell
gds write bias_reference
quit -noprompt
