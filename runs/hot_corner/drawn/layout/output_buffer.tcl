# output_buffer: PB and the load mirror in one well, the pair in four rows, the tail stack below

source [file join [file dirname [info script]] common.tcl]
load output_buffer -silent

# Vertical Metal2 from a diffusion or gate pad to a Metal3 track
proc strap {x y track} {
    rect m2 [expr {$x - 0.15}] [expr {min($y, $track)}] [expr {$x + 0.15}] [expr {max($y, $track)}]
    via 2 $x $track
}

# Horizontal Metal3 track from x1 to x2
proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Metal4 spine with a Via3 on each track it serves
proc spine {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach y $ys {
        via 3 $x $y
    }
}

# Gate bars of a row drawn with conn_gates 0. Consecutive gates on one net
# share a Metal1 bar at both ends, padded past the Metal1 minimum area, and
# the bar facing the net's track gets a Via1 one column in, away from the
# poly contacts. Returns the drop points as {net x y} for the caller.
proc gate_bars {row_x row_y pitch length width nets sides} {
    set drops {}
    set count [llength $nets]
    set first 0
    for {set finger 1} {$finger <= $count} {incr finger} {
        set net [lindex $nets $first]
        if {$finger < $count && [lindex $nets $finger] eq $net} {
            continue
        }
        set x1 [expr {$row_x + ($first - ($count - 1) / 2.0) * $pitch - $length / 2.0}]
        set x2 [expr {$row_x + ($finger - 1 - ($count - 1) / 2.0) * $pitch + $length / 2.0}]
        set pad [expr {$width / 2.0 + 0.14}]
        rect m1 $x1 [expr {$row_y + $pad}] $x2 [expr {$row_y + $pad + 0.26}]
        rect m1 $x1 [expr {$row_y - $pad - 0.26}] $x2 [expr {$row_y - $pad}]
        set column [expr {min($first + 1, $finger - 1)}]
        set x [expr {$row_x + ($column - ($count - 1) / 2.0) * $pitch}]
        set side [dict get $sides $net]
        set y [expr {$row_y + $side * ($pad + 0.41)}]
        rect m1 [expr {$x - 0.15}] [expr {min($y, $row_y + $side * $pad)}] [expr {$x + 0.15}] [expr {max($y, $row_y + $side * $pad)}]
        via 1 $x $y
        lappend drops $net $x $y
        set first $finger
    }
    return $drops
}

# geometry
set pair_pitch 2.38
set load_pitch 1.38
set stack_pitch 0.51
set track_pitch 0.8
set left_spine -14.0
set right_spine 14.0
set spine_pitch 0.7
set bias_spine $left_spine
set vp_spine [expr {$left_spine - $spine_pitch}]
set vn_spine [expr {$left_spine - 2 * $spine_pitch}]
set pair1_spine [expr {$left_spine - 3 * $spine_pitch}]
set pair2_spine [expr {$left_spine - 4 * $spine_pitch}]
set tail_spine $right_spine
set mirror_spine [expr {$right_spine + $spine_pitch}]
set out_spine [expr {$right_spine + 2 * $spine_pitch}]
set vss_spine [expr {$right_spine + 3 * $spine_pitch}]
set vdd_x 13.3

set bias_y 24.0
set pb_y [expr {$bias_y - 1.6}]
set upper_vdd_y [expr {$pb_y - 1.6}]
set load_y0 [expr {$upper_vdd_y - 1.6}]
set load_y1 [expr {$load_y0 - 3.2}]
set lower_vdd_y [expr {$load_y1 - 1.6}]
set upper_vss_y [expr {$lower_vdd_y - 2.6}]
set pair_y0 [expr {$upper_vss_y - 4.2}]
set pair_y1 [expr {$pair_y0 - 5.2}]
set pair_y2 [expr {$pair_y1 - 4.4}]
set pair_y3 [expr {$pair_y2 - 5.2}]
set lower_vss_y [expr {$pair_y3 - 4.2}]
set stack_y0 [expr {$lower_vss_y - 2.2}]
set stack_row 2.0

# tail source PB, drains up to the bias bus
set pb [device sg13_lv_pmos w 0.5 l 2 nf 8 conn_gates 1 viagate 0]
place $pb xpb 0 $pb_y
for {set region 0} {$region <= 8} {incr region} {
    set x [expr {($region - 4) * $pair_pitch}]
    if {$region % 2} {
        rect m2 [expr {$x - 0.1}] $pb_y [expr {$x + 0.1}] $bias_y
    } else {
        rect m2 [expr {$x - 0.1}] $upper_vdd_y [expr {$x + 0.1}] $pb_y
    }
}
rect m2 [expr {$bias_spine - 0.3}] [expr {$bias_y - 0.3}] [expr {4 * $pair_pitch + 0.3}] [expr {$bias_y + 0.3}]
stack 2 4 $bias_spine $bias_y
set vbp_x [expr {-4 * $pair_pitch - 1.4}]
rect m1 $vbp_x [expr {$pb_y + 0.39}] [expr {-4 * $pair_pitch}] [expr {$pb_y + 0.55}]
stack 1 3 $vbp_x [expr {$pb_y + 0.47}]

# load mirror: ABBAABBA in both rows, dummies on vdd at the ends
set load [device sg13_lv_pmos w 1 l 1 nf 18 conn_gates 0 viagate 0]
set order {mirror out out mirror mirror out out mirror}
set mirror_track [expr {$load_y0 - 1.4}]
set out_track [expr {$load_y0 - 2.2}]
set load_edge [expr {9 * $load_pitch}]
foreach row {0 1} y [list $load_y0 $load_y1] {
    place $load xp$row 0 $y
    set toward [expr {$row ? 1 : -1}]
    set vdd_y [expr {$row ? $lower_vdd_y : $upper_vdd_y}]
    for {set region 0} {$region <= 18} {incr region} {
        set x [expr {($region - 9) * $load_pitch}]
        if {$region % 2 || $region == 0 || $region == 18} {
            rect m2 [expr {$x - 0.1}] [expr {min($y, $vdd_y)}] [expr {$x + 0.1}] [expr {max($y, $vdd_y)}]
        } elseif {[lindex $order [expr {$region / 2 - 1}]] eq "mirror"} {
            strap $x $y $mirror_track
        } else {
            strap $x $y $out_track
        }
    }
    set gates [concat vdd [lrepeat 16 mirror] vdd]
    set drops [gate_bars 0 $y $load_pitch 1 1 $gates [dict create vdd [expr {-$toward}] mirror $toward]]
    foreach {net x drop_y} $drops {
        if {$net eq "vdd"} {
            rect m2 [expr {$x - 0.15}] [expr {min($drop_y, $vdd_y)}] [expr {$x + 0.15}] [expr {max($drop_y, $vdd_y)}]
        } else {
            strap $x $drop_y $mirror_track
        }
    }
}
track $mirror_track [expr {-7 * $load_pitch}] $mirror_spine
track $out_track [expr {-5 * $load_pitch}] $out_spine

# vdd buses, well ties and the well
foreach y [list $upper_vdd_y $lower_vdd_y] {
    rect m2 [expr {-$load_edge - 0.3}] [expr {$y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$y + 0.3}]
    tie nsc nsd [expr {-$load_edge + 0.5}] [expr {$load_edge - 0.5}] $y
}
rect m2 [expr {$vdd_x - 0.3}] $lower_vdd_y [expr {$vdd_x + 0.3}] $upper_vdd_y
rect nwell [expr {-$load_edge - 0.8}] [expr {$lower_vdd_y - 0.6}] [expr {$load_edge + 0.8}] [expr {$pb_y + 0.9}]

# Input pair: four fingers per unit (tail, B, A, drain, A, B, tail), units
# of side 1 top left and bottom right. The second and third rows face opposite units, so
# the third row's drain strap that would cross the second row's moves half a pitch over.
set pair [device sg13_lv_nmos w 1 l 2 nf 10 conn_gates 0 viagate 0]
set side_nets {1 {vp pair1 mirror} 2 {vn pair2 out}}
set pair_rows [list \
    [list $pair_y0 {1 2} -1] [list $pair_y1 {1 2} 1] \
    [list $pair_y2 {2 1} -1] [list $pair_y3 {2 1} 1]]
set tracks [dict create]
dict set tracks 0 [dict create tail [expr {$pair_y0 + 3.0}] mirror [expr {$pair_y0 + 2.2}] out [expr {$pair_y0 + 1.4}]]
dict set tracks 1 [dict create pair1 [expr {$pair_y0 - 1.4}] pair2 [expr {$pair_y0 - 2.2}] vp [expr {$pair_y0 - 3.0}] vn [expr {$pair_y0 - 3.8}]]
dict set tracks 2 [dict create tail [expr {$pair_y1 - 1.4}] mirror [expr {$pair_y1 - 2.2}] out [expr {$pair_y1 - 3.0}]]
dict set tracks 3 [dict create pair1 [expr {$pair_y2 - 1.4}] pair2 [expr {$pair_y2 - 2.2}] vp [expr {$pair_y2 - 3.0}] vn [expr {$pair_y2 - 3.8}]]
dict set tracks 4 [dict create tail [expr {$pair_y3 - 1.4}] mirror [expr {$pair_y3 - 2.2}] out [expr {$pair_y3 - 3.0}]]

set used [dict create]
set index 0
foreach row $pair_rows {
    lassign $row y units facing
    place $pair xn$index 0 $y
    set drain_channel [expr {$index + ($facing < 0 ? 0 : 1)}]
    set pair_channel [expr {$index + ($facing < 0 ? 1 : 0)}]
    set regions {tail}
    set gates {tail}
    foreach unit $units {
        lassign [dict get $side_nets $unit] gate middle drain
        lappend regions tail $middle $drain $middle
        lappend gates $gate $gate $gate $gate
    }
    lappend regions tail tail
    lappend gates tail
    for {set region 0} {$region <= 10} {incr region} {
        set net [lindex $regions $region]
        set x [expr {($region - 5) * $pair_pitch}]
        if {$net in {tail mirror out}} {
            set channel $drain_channel
        } else {
            set channel $pair_channel
        }
        set target [dict get $tracks $channel $net]
        if {$index == 2 && $net eq "mirror"} {
            set jog [expr {$y + 0.8}]
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$jog + 0.1}]
            rect m2 [expr {$x - 0.1}] [expr {$jog - 0.1}] [expr {$x + $pair_pitch / 2.0 + 0.1}] [expr {$jog + 0.1}]
            set x [expr {$x + $pair_pitch / 2.0}]
            strap $x $jog $target
        } else {
            strap $x $y $target
        }
        dict lappend used $channel.$net $x
    }
    set sides [dict create tail [expr {$drain_channel == $index ? 1 : -1}]]
    foreach net {vp vn} {
        dict set sides $net [expr {$pair_channel == $index ? 1 : -1}]
    }
    foreach {net x drop_y} [gate_bars 0 $y $pair_pitch 2 1 $gates $sides] {
        set channel [expr {$net eq "tail" ? $drain_channel : $pair_channel}]
        strap $x $drop_y [dict get $tracks $channel $net]
        dict lappend used $channel.$net $x
    }
    incr index
}

# pair tracks out to their spines
set spine_of [dict create tail $tail_spine mirror $mirror_spine out $out_spine \
    pair1 $pair1_spine pair2 $pair2_spine vp $vp_spine vn $vn_spine]
set spine_ys [dict create]
dict for {key xs} $used {
    lassign [split $key .] channel net
    set y [dict get $tracks $channel $net]
    set spine_x [dict get $spine_of $net]
    track $y [tcl::mathfunc::min {*}$xs $spine_x] [tcl::mathfunc::max {*}$xs $spine_x]
    dict lappend spine_ys $net $y
}

# substrate ties above and below the pair
set pair_edge [expr {5 * $pair_pitch}]
foreach y [list $upper_vss_y $lower_vss_y] {
    rect m2 [expr {-$pair_edge - 0.3}] [expr {$y - 0.3}] [expr {$vss_spine + 0.3}] [expr {$y + 0.3}]
    tie psc psd [expr {-$pair_edge + 0.5}] [expr {$pair_edge - 0.5}] $y
    stack 2 4 $vss_spine $y
}

# Tail stack and its diode: four rows of min-length units, a tail half of
# 13 fingers, the 2-finger diode and the other half in every row. Every
# region leaves up or down to the bus between rows, so each bus carries one
# level. The tail halves join over the diode on Metal3. The gates are
# contacted at the top only, so that the contact pads can grow down to the
# Metal1 minimum area, which a 0.3 um finger at this pitch misses otherwise.
set half [device sg13_lv_nmos w 0.3 l 0.13 nf 13 conn_gates 1 viagate 0 botc 0]
set diode [device sg13_lv_nmos w 0.3 l 0.13 nf 2 conn_gates 1 viagate 0 botc 0]
set column_x {}
for {set column 0} {$column <= 32} {incr column} {
    lappend column_x [expr {($column - 16) * $stack_pitch}]
}
set stack_left [lindex $column_x 0]
set stack_right [lindex $column_x end]
set gate_spine [expr {$stack_left - 0.7}]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$stack_y0 - $row * $stack_row}]
    place $half xnl$row [expr {([lindex $column_x 0] + [lindex $column_x 13]) / 2.0}] $y
    place $diode xnb$row [lindex $column_x 16] $y
    place $half xnr$row [expr {([lindex $column_x 19] + [lindex $column_x 32]) / 2.0}] $y
    for {set column 0} {$column <= 32} {incr column} {
        if {$column == 14 || $column == 18} {
            continue
        }
        set x [lindex $column_x $column]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.01}]
        if {($column + $row) % 2} {
            rect m2 [expr {$x - 0.1}] [expr {$y - $stack_row / 2.0}] [expr {$x + 0.1}] $y
        } else {
            rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + $stack_row / 2.0}]
        }
    }
    rect m1 $gate_spine [expr {$y + 0.195}] $stack_right [expr {$y + 0.355}]
}
rect m1 [expr {$gate_spine - 0.1}] [expr {$stack_y0 - 3 * $stack_row + 0.195}] [expr {$gate_spine + 0.1}] [expr {$stack_y0 + 0.355}]

# buses between the rows: tail halves and diode apart, vss whole
for {set bus 0} {$bus <= 4} {incr bus} {
    set y [expr {$stack_y0 + $stack_row / 2.0 - $bus * $stack_row}]
    if {$bus == 4} {
        rect m2 [expr {$stack_left - 0.15}] [expr {$y - 0.2}] [expr {$vss_spine + 0.3}] [expr {$y + 0.2}]
        tie psc psd [expr {$stack_left + 0.5}] [expr {$stack_right - 0.5}] $y
        stack 2 4 $vss_spine $y
        continue
    }
    foreach {first last} {0 13 15 17 19 32} {
        rect m2 [expr {[lindex $column_x $first] - 0.15}] [expr {$y - 0.2}] [expr {[lindex $column_x $last] + 0.15}] [expr {$y + 0.2}]
    }
    via 2 [lindex $column_x 13] $y
    via 2 [lindex $column_x 19] $y
    rect m3 [lindex $column_x 13] [expr {$y - 0.15}] [lindex $column_x 19] [expr {$y + 0.15}]
}

# tail bus to its spine, diode drain to the gates, gates to PB
set tail_bus [expr {$stack_y0 + $stack_row / 2.0}]
rect m2 $stack_right [expr {$tail_bus - 0.2}] [expr {$tail_spine + 0.2}] [expr {$tail_bus + 0.2}]
stack 2 4 $tail_spine $tail_bus
set x [expr {([lindex $column_x 15] + [lindex $column_x 16]) / 2.0}]
rect m1 [expr {$x - 0.15}] [expr {$stack_y0 + 0.195}] [expr {$x + 0.15}] $tail_bus
via 1 $x $tail_bus
rect m1 $bias_spine [expr {$stack_y0 + 0.195}] $gate_spine [expr {$stack_y0 + 0.355}]
stack 1 4 $bias_spine [expr {$stack_y0 + 0.275}]

# spines
set stack_top [expr {$stack_y0 + 0.275}]
rect m4 [expr {$bias_spine - 0.15}] [expr {$stack_top - 0.2}] [expr {$bias_spine + 0.15}] [expr {$bias_y + 0.2}]
spine $tail_spine [concat [dict get $spine_ys tail] $tail_bus]
spine $mirror_spine [concat [dict get $spine_ys mirror] $mirror_track]
spine $out_spine [concat [dict get $spine_ys out] $out_track]
foreach net {vp vn pair1 pair2} {
    spine [dict get $spine_of $net] [dict get $spine_ys $net]
}
set stack_bottom [expr {$stack_y0 - 3.5 * $stack_row}]
rect m4 [expr {$vss_spine - 0.2}] [expr {$stack_bottom - 0.2}] [expr {$vss_spine + 0.2}] [expr {$upper_vss_y + 0.2}]

# ports
pin vdd m2 [expr {$vdd_x}] [expr {($upper_vdd_y + $lower_vdd_y) / 2.0}]
pin vss m2 [expr {$vss_spine}] $stack_bottom
pin vbp m3 $vbp_x [expr {$pb_y + 0.47}]
pin vp m4 $vp_spine [dict get $tracks 1 vp]
pin vn m4 $vn_spine [dict get $tracks 1 vn]
pin out m4 $out_spine $out_track

select top cell
gds write output_buffer
quit -noprompt
