# front_end: the six leaves around the filter's open corner, wired by hand

source [file join [file dirname [info script]] common.tcl]
set leaves [file join [file dirname [info script]] .. build layout]

# Leaves are read as written, so their layers stay as drawn
gds readonly true
foreach cell {bias_reference output_buffer input_mirror level_follower current_filter offset_servo} {
    gds read [file join $leaves $cell.gds]
}
load front_end -silent

proc put {cell name orient x y} {
    global placed
    box values 0 0 0 0
    if {$orient eq ""} {
        set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    } else {
        set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    }
    select cell $instance
    identify $name
    select clear
    set placed($name) [list $orient $x $y]
}

# A point of a placed leaf, given in the leaf's own coordinates
proc at {name x y} {
    global placed
    lassign $placed($name) orient origin_x origin_y
    if {$orient eq "v"} {
        set y [expr {-$y}]
    } elseif {$orient eq "h"} {
        set x [expr {-$x}]
    }
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $y}]]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc label_on {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# placement
# The servo sits at the bottom with the filter over its left half, so the
# filter's open corner, which holds its transistors, lies over the servo's
# own. The buffer and follower sit on the servo's right half under the
# mirror, which is flipped so that its rows face them. The bias reference
# only drives vbp and takes the top right.
set filter_x -52.1
set filter_y 149.5
set buffer_x 32.5
set buffer_y 42.8
set follower_x 78.5
set follower_y 64.5
set mirror_x 54.2
set mirror_y 70.8
set bias_x 66.5
set bias_y 223.1
put offset_servo xservo "" 0 0
put current_filter xfilter "" $filter_x $filter_y
put output_buffer xbuffer "" $buffer_x $buffer_y
put level_follower xfollow h $follower_x $follower_y
put input_mirror xmirror v $mirror_x $mirror_y
put bias_reference xbias "" $bias_x $bias_y

# servo ports, all in its middle strip
set servo_vgn_y -0.22
set servo_trim_y 5.5
set servo_vout_y 1.22
set servo_vbp_x -7.0
set servo_vbp_y -5.97
set servo_vss_y 4.6
set servo_vdd_y 14.0

# channel tracks and columns
set vss_track 18.0
set vbp_track 19.5
set vdd_gap 12.0
set vss_gap 13.3
set vbp_column 105.5
set vdd_column 108.0

# vgn: servo, filter corner, mirror
# The rise runs on Metal4 under the output capacitor, whose bottom plate
# is Metal5.
set rise_y 9.5
set vgn_x 1.0
lassign [at xfilter 37.295 -84.8] filter_vgn_x filter_vgn_y
set corner_y [lindex [at xfilter 0 -92.0] 1]
lassign [at xmirror 1.85 -16.2] mirror_vgn_x mirror_vgn_y
via 4 $vgn_x $servo_vgn_y 0.4
via 4 $vgn_x $servo_trim_y 0.4
vwire m5 $vgn_x $servo_vgn_y $rise_y
via 4 $vgn_x $rise_y 0.4
vwire m4 $vgn_x $rise_y $corner_y
via 4 $vgn_x $corner_y 0.4
vwire m5 $vgn_x $corner_y $filter_vgn_y
hwire m5 $filter_vgn_y $filter_vgn_x $mirror_vgn_x
vwire m5 $mirror_vgn_x $filter_vgn_y $mirror_vgn_y
stack 3 5 $mirror_vgn_x $mirror_vgn_y

# vout: servo, filter, buffer and mirror
# The wires stay at 0.3 um, because the capacitance on vout sets the 4 nA gain.
lassign [at xfilter 47.7 -89.1] vout_x filter_vout_y
lassign [at xmirror 5.8 -8.0] mirror_vout_x mirror_vout_y
lassign [at xbuffer -14.7 4.6] vp_x vp_y
set vout_gap 14.5
via 4 $vout_x $servo_vout_y 0.4
vwire m5 $vout_x $servo_vout_y $rise_y
via 4 $vout_x $rise_y 0.4
vwire m4 $vout_x $rise_y $filter_vout_y
hwire m4 $filter_vout_y $vout_x $vout_gap
via 4 $vout_gap $filter_vout_y 0.4
hwire m5 $filter_vout_y $vout_gap $mirror_vout_x
vwire m5 $mirror_vout_x $filter_vout_y $mirror_vout_y
stack 3 5 $mirror_vout_x $mirror_vout_y
vwire m5 $vp_x $vp_y $filter_vout_y
via 4 $vp_x $vp_y 0.4

# out: buffer's inverting input to its output
lassign [at xbuffer -15.4 3.8] vn_x out_y
set out_x [lindex [at xbuffer 15.4 0] 0]
via 4 $vn_x $out_y 0.4
via 4 $out_x $out_y 0.4
hwire m5 $out_y $vn_x $out_x

# vbp: servo, reference, mirror, follower, buffer
stack 3 5 $servo_vbp_x $servo_vbp_y
vwire m5 $servo_vbp_x $servo_vbp_y $vbp_track
hwire m5 $vbp_track $servo_vbp_x $vbp_column
lassign [at xbias 21.0 -5.8] bias_vbp_x bias_vbp_y
vwire m5 $vbp_column $vbp_track $bias_vbp_y
via 3 $bias_vbp_x $bias_vbp_y 0.4
hwire m4 $bias_vbp_y $bias_vbp_x $vbp_column
via 4 $vbp_column $bias_vbp_y 0.4
lassign [at xmirror 26.5 -18.3] mirror_vbp_x mirror_vbp_y
stack 3 5 $mirror_vbp_x $mirror_vbp_y
hwire m5 $mirror_vbp_y $mirror_vbp_x $vbp_column
lassign [at xfollow -25.2 -1.6] follower_vbp_x follower_vbp_y
stack 3 5 $follower_vbp_x $follower_vbp_y
hwire m5 $follower_vbp_y $follower_vbp_x $vbp_column
lassign [at xbuffer -10.92 22.87] buffer_vbp_x buffer_vbp_y
set buffer_vbp_track 68.0
via 3 $buffer_vbp_x $buffer_vbp_y 0.4
vwire m4 $buffer_vbp_x $buffer_vbp_y $buffer_vbp_track
hwire m4 $buffer_vbp_track $buffer_vbp_x $vbp_column
via 4 $vbp_column $buffer_vbp_track 0.4

# vsh: mirror to the follower input
lassign [at xfollow 12.54 -9.97] vsh_x follower_in_y
set mirror_vsh_y [lindex [at xmirror 0 -21.7] 1]
stack 3 5 $vsh_x $follower_in_y
vwire m5 $vsh_x $follower_in_y $mirror_vsh_y
stack 3 5 $vsh_x $mirror_vsh_y

# mid: follower output to the mirror
lassign [at xfollow 0 -1.6] mid_x follower_out_y
lassign [at xmirror 36.0 -3.2] mirror_mid_x mirror_mid_y
stack 2 5 $mid_x $follower_out_y
vwire m5 $mid_x $follower_out_y $mirror_mid_y
hwire m5 $mirror_mid_y $mid_x $mirror_mid_x
stack 3 5 $mirror_mid_x $mirror_mid_y

# leg: drive to gate across the mirror
lassign [at xmirror 23.0 -35.0] legdrive_x leg_y
lassign [at xmirror -1.0 -2.5] leggate_x leggate_y
via 4 $legdrive_x $leg_y 0.4
hwire m5 $leg_y $leggate_x $legdrive_x
vwire m5 $leggate_x $leggate_y $leg_y
stack 3 5 $leggate_x $leggate_y

# vdd: servo, filter, mirror, buffer, follower, reference
lassign [at xfilter 33.935 -90.6] filter_vdd_x filter_vdd_y
set corner_vdd_y [lindex [at xfilter 0 -92.3] 1]
lassign [at xmirror -35.2 1.2] mirror_vdd_x mirror_vdd_y
set mirror_vdd_end [lindex [at xmirror 37.5 0] 0]
via 2 $filter_vdd_x $servo_vdd_y 0.4
vwire m3 $filter_vdd_x $servo_vdd_y $filter_vdd_y
via 2 $filter_vdd_x $filter_vdd_y 0.4
via 2 $filter_vdd_x $corner_vdd_y 0.4
hwire m2 $corner_vdd_y $filter_vdd_x $vdd_gap 0.4
via 2 $vdd_gap $corner_vdd_y 0.4
vwire m3 $vdd_gap $corner_vdd_y $mirror_vdd_y
via 2 $vdd_gap $mirror_vdd_y 0.4
hwire m2 $mirror_vdd_y $vdd_gap [expr {$mirror_vdd_x + 0.5}] 0.6
lassign [at xbuffer 12.0 20.8] buffer_vdd_x buffer_vdd_y
vwire m2 $buffer_vdd_x $buffer_vdd_y $mirror_vdd_y 0.6
lassign [at xfollow -6.5 1.6] follower_vdd_x follower_vdd_y
vwire m2 $follower_vdd_x $follower_vdd_y $mirror_vdd_y 0.6
hwire m2 $mirror_vdd_y [expr {$mirror_vdd_end - 0.5}] [expr {$vdd_column + 0.3}] 0.6
via 2 $vdd_column $mirror_vdd_y 0.4
lassign [at xbias 34.48 1.6] bias_vdd_x bias_vdd_y
vwire m3 $vdd_column $mirror_vdd_y $bias_vdd_y 0.6
via 2 $vdd_column $bias_vdd_y 0.4
hwire m2 $bias_vdd_y [expr {$bias_vdd_x - 1.0}] [expr {$vdd_column + 0.3}] 0.6

# vss: servo, filter, buffer, mirror, follower
set servo_vss_x 5.0
lassign [at xfilter 61.6 -86.4] filter_vss_end filter_vss_y
lassign [at xbuffer 16.1 -20.6] buffer_vss_x buffer_vss_y
via 2 $servo_vss_x $servo_vss_y 0.4
vwire m3 $servo_vss_x $servo_vss_y $filter_vss_y
via 2 $servo_vss_x $filter_vss_y 0.4
hwire m3 $vss_track $servo_vss_x $buffer_vss_x
vwire m3 $buffer_vss_x $vss_track $buffer_vss_y
lassign [at xmirror -30.5 -38.0] mirror_vss_x mirror_vss_y
hwire m2 $filter_vss_y $filter_vss_end [expr {$vss_gap + 0.3}] 0.6
via 2 $vss_gap $filter_vss_y 0.4
vwire m3 $vss_gap $filter_vss_y $mirror_vss_y
via 2 $vss_gap $mirror_vss_y 0.4
hwire m2 $mirror_vss_y [expr {$vss_gap - 0.3}] $mirror_vss_x 0.6
lassign [at xfollow 21.5 -11.4] follower_vss_x follower_vss_y
hwire m4 $follower_vss_y $buffer_vss_x $follower_vss_x
stack 2 4 $follower_vss_x $follower_vss_y

# ports and probes
# vgn, vout and vsh are labelled but not made ports, since the schematic's
# front_end has only the five.
pin vdd m3 $vdd_column 150.0
pin vss m3 30.0 $vss_track
lassign [at xmirror -20.0 -1.1] pd_x pd_y
hwire m3 $pd_y [expr {$pd_x - 1.0}] [expr {$pd_x + 1.0}]
pin pd m3 $pd_x $pd_y
lassign [at xbias -33.98 -4.8] ibias_x ibias_y
hwire m2 $ibias_y [expr {$ibias_x - 0.5}] [expr {$ibias_x + 0.5}] 0.6
pin ibias m2 $ibias_x $ibias_y
vwire m4 $out_x [expr {$out_y - 1.2}] $out_y
pin out m4 $out_x [expr {$out_y - 0.8}]
label_on vgn m5 30.0 $filter_vgn_y
label_on vout m5 30.0 $filter_vout_y
label_on vsh m5 $vsh_x 75.0

select top cell
gds write front_end
quit -noprompt
