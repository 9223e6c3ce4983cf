# current_filter: filter capacitor array with N1, N2, N4 and N6 in its open corner, output capacitor below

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

# output capacitor
# Three units in a row under the array's right three columns, 0.6 um
# further down than the pitch, because the array's TopMetal1 tabs reach
# its bottom edge (TM1.b). Metal5 in the gaps joins their bottom plates
# to the array's, and TopMetal1 bridges join the top plates.
set out_y [expr {$array_bottom - $unit_pitch / 2.0 - 0.6}]
set out_bottom [expr {$out_y - $unit_pitch / 2.0}]
place [device cap_cmim w 30 l 30 nx 3 ny 1] xco [expr {$unit_pitch / 2.0}] $out_y
rect m5 [expr {-$unit_pitch + 0.3}] [expr {$array_bottom - 1.0}] [expr {$unit_pitch - 0.3}] [expr {$array_bottom + 0.3}]
foreach x [list 0 $unit_pitch] {
    rect m5 [expr {$x - 0.3}] [expr {$out_bottom + 0.3}] [expr {$x + 0.3}] [expr {$array_bottom + 0.3}]
    rect m6 [expr {$x - 2.0}] [expr {$out_y - 0.82}] [expr {$x + 2.0}] [expr {$out_y + 0.82}]
}

# Unit devices are drawn here rather than generated, because a stack
# needs gates in series on one diffusion with no contact between them.
set gate_length 0.13
set gate_space 0.18
set contact_size 0.3
set contact_gap 0.07
set island_gap 0.32

proc island_width {gates} {
    global gate_length gate_space contact_size contact_gap
    return [expr {2 * ($contact_size + $contact_gap) + $gates * $gate_length + ($gates - 1) * $gate_space}]
}

# Diffusion with a contact at each end and gates from low to high.
# Returns the two contact centres.
proc island {left y gates low high} {
    global gate_length gate_space contact_size contact_gap
    set right [expr {$left + [island_width $gates]}]
    set half [expr {$contact_size / 2.0}]
    rect ndiff $left [expr {$y - 0.075}] $right [expr {$y + 0.075}]
    set ends [list [expr {$left + $half}] [expr {$right - $half}]]
    foreach x $ends {
        rect ndiff [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect ndc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        rect m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set x [expr {$left + $contact_size + $contact_gap}]
    for {set gate 0} {$gate < $gates} {incr gate} {
        rect poly $x [expr {$y + $low}] [expr {$x + $gate_length}] [expr {$y + $high}]
        set x [expr {$x + $gate_length + $gate_space}]
    }
    return $ends
}

# poly contact with its Metal1 pad
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# filter row: dummy, N1 in six pieces with N2 between them, dummy
# N1 runs from vgn at the left to vss at the right. Its pieces are 7, 7,
# 6, 6, 7 and 7 units, so the five N2 units sit symmetrically about its
# centre, the third one on it.
set order {dummy 7 n2 7 n2 6 n2 6 n2 7 n2 7 dummy}
set row_width [expr {12 * $island_gap}]
foreach part $order {
    set row_width [expr {$row_width + [island_width [expr {[string is integer $part] ? $part : 1}]]}]
}
set row_left [expr {$single_x - $row_width / 2.0 + 1.1}]
set row_y [expr {$array_bottom + 7.4}]
set comb_low [expr {$row_y + 0.25}]
set comb_high [expr {$row_y + 0.55}]
set link_y [expr {$row_y - 0.55}]
set vss_y [expr {$row_y + 1.6}]
set vout_y [expr {$row_y - 1.1}]
set low_row_y [expr {$row_y - 2.6}]

set left $row_left
set previous ""
set n2_drains {}
set n2_sources {}
foreach part $order {
    if {$part eq "dummy"} {
        set ends [island $left $row_y 1 -0.255 0.15]
        lassign $ends source drain
        set gate [expr {($source + $drain) / 2.0}]
        rect poly [expr {$gate - 0.065}] $row_y [expr {$gate + 0.065}] [expr {$row_y + 0.4}]
        poly_contact $gate [expr {$row_y + 0.4}]
        # gate, source and drain to vss
        rect m1 [expr {$source - 0.15}] [expr {$row_y - 0.15}] [expr {$drain + 0.15}] $comb_high
        set outer [expr {$left == $row_left ? $source : $drain}]
        via 1 $outer $row_y
        stub $outer $row_y $vss_y
    } elseif {$part eq "n2"} {
        lassign [island $left $row_y 1 -0.255 0.25] source drain
        lappend n2_sources $source
        lappend n2_drains $drain
    } else {
        lassign [island $left $row_y $part -0.255 0.25] start end
        if {$previous eq ""} {
            set vgn_x $start
            set comb_left [expr {$start - 0.15}]
        } else {
            # series link under the N2 unit between the pieces
            foreach x [list $previous $start] {
                rect m1 [expr {$x - 0.15}] [expr {$link_y - 0.1}] [expr {$x + 0.15}] $row_y
            }
            rect m1 $previous [expr {$link_y - 0.1}] $start [expr {$link_y + 0.1}]
        }
        set previous $end
        set comb_right [expr {$left + [island_width $part] - $contact_size - $contact_gap}]
    }
    set left [expr {$left + [island_width [expr {[string is integer $part] ? $part : 1}]] + $island_gap}]
}
set row_right [expr {$left - $island_gap}]

# one poly comb for every N1 and N2 gate, tied to N1's top drain
rect poly $comb_left $comb_low $comb_right $comb_high
poly_contact $vgn_x [expr {$row_y + 0.4}]
rect m1 [expr {$vgn_x - 0.15}] [expr {$row_y - 0.15}] [expr {$vgn_x + 0.15}] $comb_high
via 1 $vgn_x $row_y 0.4
via 2 $vgn_x $row_y

# N1's bottom source and N2's sources up to vss, N2's drains down to vout
foreach x [concat $n2_sources [list $previous]] {
    via 1 $x $row_y
    stub $x $row_y $vss_y
}
foreach x $n2_drains {
    via 1 $x $row_y
    stub $x $vout_y $row_y
}

# N4 and N6 below: vdd, ten N4 units, vgn, ten N6 units, vout
# N4's gates meet below the diffusion and N6's above it. N6's comb sits
# higher than the first row's, to keep clear of N4's end caps.
set stack_width [island_width 10]
set low_left [expr {$vgn_x - $stack_width + $contact_size / 2.0}]
lassign [island $low_left $low_row_y 10 -0.55 0.255] vdd_x n4_end
lassign [island [expr {$n4_end - $contact_size / 2.0}] $low_row_y 10 -0.255 0.75] n6_start out_x
set n4_comb_right [expr {$vgn_x - $contact_size / 2.0 - $contact_gap}]
rect poly [expr {$vdd_x - 0.15}] [expr {$low_row_y - 0.55}] $n4_comb_right [expr {$low_row_y - 0.25}]
rect poly [expr {$vdd_x - 0.15}] [expr {$low_row_y - 0.95}] [expr {$vdd_x + 0.15}] [expr {$low_row_y - 0.25}]
poly_contact $vdd_x [expr {$low_row_y - 0.8}]
set n6_comb_right [expr {$out_x - $contact_size / 2.0 - $contact_gap}]
rect poly [expr {$vgn_x - 0.15}] [expr {$low_row_y + 0.45}] $n6_comb_right [expr {$low_row_y + 0.75}]
poly_contact $vgn_x [expr {$low_row_y + 0.6}]
rect m1 [expr {$vgn_x - 0.15}] [expr {$low_row_y - 0.15}] [expr {$vgn_x + 0.15}] [expr {$low_row_y + 0.75}]
via 1 $vgn_x $low_row_y 0.4
via 2 $vgn_x $low_row_y
via 1 $vdd_x $low_row_y 0.4
via 1 $out_x $low_row_y
via 1 $vdd_x [expr {$low_row_y - 0.8}]
stub $out_x [expr {$low_row_y - 0.8}] $vout_y
rect m2 [expr {$vdd_x - 0.1}] [expr {$low_row_y - 0.9}] [expr {$out_x + 0.1}] [expr {$low_row_y - 0.7}]

# vss bus and substrate tie, joined to the bottom plates
set vss_x [expr {$unit_pitch + 1.3}]
rect m2 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$row_right + 0.3}] [expr {$vss_y + 0.3}]
tie psc psd [expr {$row_left + 0.2}] [expr {$row_right - 0.2}] $vss_y
stack 2 5 $vss_x $vss_y
rect m5 [expr {$unit_pitch - 0.5}] [expr {$vss_y - 0.4}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.4}]

# vgn up to the single column's bottom top plate
set tap_y [expr {$vss_y + 1.6}]
rect m3 [expr {$vgn_x - 0.15}] $low_row_y [expr {$vgn_x + 0.15}] $tap_y
stack 3 5 $vgn_x $tap_y
rect via5 [expr {$vgn_x - 0.31}] [expr {$tap_y - 0.31}] [expr {$vgn_x + 0.31}] [expr {$tap_y + 0.31}]
rect m6 [expr {$vgn_x - 0.82}] [expr {$tap_y - 0.82}] [expr {$vgn_x + 0.82}] [expr {$single_bottom + 2.0}]

# vout bus down to the output capacitor
# The bus is kept narrow and the drop short, because the capacitance on
# vout sets the 4 nA gain.
set drop_x $single_x
rect m2 [expr {$out_x - 0.1}] [expr {$vout_y - 0.15}] [expr {[lindex $n2_drains end] + 0.1}] [expr {$vout_y + 0.15}]
stack 2 5 $drop_x $vout_y
rect via5 [expr {$drop_x - 0.31}] [expr {$vout_y - 0.31}] [expr {$drop_x + 0.31}] [expr {$vout_y + 0.31}]
rect m6 [expr {$drop_x - 0.82}] [expr {$out_y + 13.0}] [expr {$drop_x + 0.82}] [expr {$vout_y + 0.82}]

# ports
pin vdd m2 $vdd_x $low_row_y
pin vss m2 [expr {$vss_x + 1.5}] $vss_y
pin vgn m3 $vgn_x [expr {$vss_y + 0.8}]
pin vout m2 [expr {$drop_x + 1.5}] $vout_y

select top cell
gds write current_filter
quit -noprompt
