# front_end: the six leaves around one channel over the servo, wired by hand

source [file join [file dirname [info script]] common.tcl]
set leaves [file join [file dirname [info script]] .. build layout]

# Leaves are read as written, so their layers stay as drawn
gds readonly true
foreach cell {bias_reference output_buffer input_mirror level_follower current_filter offset_servo} {
    gds read [file join $leaves $cell.gds]
}
load front_end -silent

proc put {cell name orient x y} {
    box values 0 0 0 0
    if {$orient eq ""} {
        set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    } else {
        set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    }
    select cell $instance
    identify $name
    select clear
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
# The servo sits at the bottom with its vout, vgn and trim reached from
# above. The mirror is flipped so that its transistors face the servo,
# and the filter's open corner meets both across the channel between.
set mirror_y 26.4
set filter_x -97.8
set filter_y 115.4
set buffer_x 63.0
set buffer_y 46.5
set follower_x 63.0
set follower_y 62.8
set bias_x 72.48
set bias_y 69.7
put offset_servo xservo "" 0 0
put input_mirror xmirror v 0 $mirror_y
put current_filter xfilter "" $filter_x $filter_y
put output_buffer xbuffer "" $buffer_x $buffer_y
put level_follower xfollow "" $follower_x $follower_y
put bias_reference xbias v $bias_x $bias_y

# channel tracks
set vgn_track 17.0
set vbp_track 18.5
set vss_track 20.5
set vout_track 23.0

# vgn: mirror, servo vgn and trim, filter
set vgn_x 1.0
set mirror_vgn_y [expr {$mirror_y + 1.6}]
stack 3 5 $vgn_x $mirror_vgn_y
vwire m5 $vgn_x -0.22 $mirror_vgn_y
via 4 $vgn_x -0.22 0.4
via 4 $vgn_x 5.5 0.4
set filter_vgn_x [expr {$filter_x + 36.0}]
set filter_vgn_y [expr {$filter_y - 66.0}]
hwire m4 $filter_vgn_y $filter_vgn_x [expr {$filter_x + 47.7}]
vwire m4 $filter_vgn_x $vgn_track $filter_vgn_y
hwire m4 $vgn_track $filter_vgn_x $vgn_x
via 4 $vgn_x $vgn_track 0.4

# vout: mirror down to the servo, over to the buffer, filter into the channel
# Its wires stay at 0.3 um and off the supply straps, because the
# capacitance on vout sets the 4 nA gain.
set vout_x -12.0
set mirror_vout_y [expr {$mirror_y + 2.4}]
set mirror_vout_end 17.12
stack 3 5 $vout_x $mirror_vout_y
stack 3 5 $mirror_vout_end $mirror_vout_y
vwire m5 $vout_x 1.22 $mirror_vout_y
via 4 $vout_x 1.22 0.4
set vp_x [expr {$buffer_x + 0.88}]
stack 2 5 $vp_x $mirror_vout_y
hwire m5 $mirror_vout_y $mirror_vout_end $vp_x
set filter_vout_x [expr {$filter_x + 45.8}]
set filter_vout_y [expr {$filter_y - 70.1}]
stack 2 4 $filter_vout_x $filter_vout_y
vwire m4 $filter_vout_x $vout_track $filter_vout_y
hwire m4 $vout_track $filter_vout_x $vout_x
via 4 $vout_x $vout_track 0.4

# vbp: servo up into the channel, mirror, buffer, follower and reference
set servo_vbp_x -7.0
set vbp_column [expr {$buffer_x - 25.2}]
stack 3 5 $servo_vbp_x -5.97
vwire m5 $servo_vbp_x -5.97 $vbp_track
via 4 $servo_vbp_x $vbp_track 0.4
hwire m4 $vbp_track $servo_vbp_x $vbp_column
vwire m4 $vbp_column $vbp_track [expr {$buffer_y - 12.33}]
via 3 $vbp_column [expr {$buffer_y - 12.33}] 0.4
set mirror_vbp_y [expr {$mirror_y + 9.73}]
hwire m3 $mirror_vbp_y 24.5 $vbp_column
vwire m3 $vbp_column [expr {$buffer_y + 0.47}] [expr {$follower_y - 3.7}] 0.6
set bias_vbp_y [expr {$bias_y + 5.8}]
set bias_vbp_x [expr {$bias_x - 18.5}]
via 3 $bias_vbp_x $bias_vbp_y 0.4
hwire m4 $bias_vbp_y $vbp_column $bias_vbp_x
vwire m4 $vbp_column [expr {$follower_y + 0.47}] $bias_vbp_y
via 3 $vbp_column [expr {$follower_y + 0.47}] 0.4

# vsh: mirror to the follower input
set mirror_vsh_y [expr {$mirror_y + 19.0}]
set vsh_x 33.0
set follower_in_x [expr {$follower_x + 20.3}]
set follower_in_y [expr {$follower_y - 10.32}]
stack 3 5 14.0 $mirror_vsh_y
hwire m5 $mirror_vsh_y 14.0 $vsh_x
vwire m5 $vsh_x $mirror_vsh_y $follower_in_y
hwire m5 $follower_in_y $vsh_x $follower_in_x
stack 3 5 $follower_in_x $follower_in_y

# mid: mirror to the follower output
set mid_x 35.5
set mid_y [expr {$mirror_y + 17.1}]
set follower_out_y [expr {$follower_y - 1.6}]
vwire m4 26.74 [expr {$mirror_y + 14.6}] $mid_y
hwire m4 $mid_y 26.74 $mid_x
vwire m4 $mid_x $mid_y $follower_out_y
stack 2 4 $mid_x $follower_out_y
hwire m2 $follower_out_y $mid_x [expr {$follower_x - 23.9}]

# leg: drive to gate across the mirror
set leg_y [expr {$mirror_y + 15.6}]
set leggate_x -26.6
set leggate_y [expr {$mirror_y + 7.6}]
via 4 23.0 $leg_y 0.4
hwire m5 $leg_y $leggate_x 23.0
vwire m5 $leggate_x $leggate_y $leg_y
stack 3 5 $leggate_x $leggate_y

# out: buffer's inverting input to its output, and out to the edge
set vn_y [expr {$buffer_y - 20.3}]
set out_y [expr {$buffer_y - 22.1}]
set out_edge 101.0
via 2 $buffer_x $vn_y
vwire m3 $buffer_x $out_y $vn_y
via 3 [expr {$buffer_x + 9.42}] $out_y 0.4
hwire m4 $out_y [expr {$buffer_x + 9.42}] $out_edge

# vdd: servo to mirror across the channel, filter, mirror to buffer, right strap
set mirror_vdd_y [expr {$mirror_y - 1.8}]
rect m2 -19.4 13.7 -14.0 [expr {$mirror_vdd_y + 0.3}]
rect m2 5.0 13.7 17.0 [expr {$mirror_vdd_y + 0.3}]
set filter_vdd_x [expr {$filter_x + 58.94}]
set filter_vdd_y [expr {$filter_y - 67.4}]
stack 2 4 $filter_vdd_x $filter_vdd_y
vwire m4 $filter_vdd_x $mirror_vdd_y $filter_vdd_y 0.4
stack 2 4 $filter_vdd_x $mirror_vdd_y
hwire m2 $mirror_vdd_y $filter_vdd_x -25.0 0.6
rect m2 25.5 [expr {$mirror_y + 8.45}] [expr {$buffer_x - 23.0}] [expr {$mirror_y + 8.75}]
set strap_left 91.0
set strap_right 95.0
rect m3 $strap_left [expr {$buffer_y - 11.5}] $strap_right [expr {$bias_y - 1.3}]
foreach y [list [expr {$buffer_y - 11.2}] [expr {$buffer_y - 4.8}] [expr {$buffer_y + 1.6}] \
               [expr {$follower_y - 4.8}] [expr {$follower_y + 1.6}]] {
    hwire m2 $y [expr {$buffer_x + 25.0}] $strap_right 0.6
    rect via2 [expr {$strap_left + 0.3}] [expr {$y - 0.1}] [expr {$strap_right - 0.3}] [expr {$y + 0.1}]
}
set bias_vdd_y [expr {$bias_y - 1.6}]
rect via2 [expr {$strap_left + 0.3}] [expr {$bias_vdd_y - 0.1}] [expr {$strap_right - 0.3}] [expr {$bias_vdd_y + 0.1}]

# vss: servo, filter and mirror, buffer, follower
set servo_vss_x 18.3
via 2 $servo_vss_x 4.6
vwire m3 $servo_vss_x 4.6 $vss_track
set vss_gap_x -33.0
set vss_right 98.0
hwire m3 $vss_track $vss_gap_x $vss_right 1.2
set filter_vss_x [expr {$filter_x + 55.5}]
set filter_vss_y [expr {$filter_y - 67.4}]
set filter_vss_rise [expr {$filter_y - 65.0}]
via 2 $filter_vss_x $filter_vss_y
vwire m3 $filter_vss_x $filter_vss_y $filter_vss_rise
hwire m3 $filter_vss_rise $filter_vss_x -20.4 0.4
vwire m3 $vss_gap_x $vss_track $filter_vss_rise 1.2
set mirror_vss_y [expr {$mirror_y + 20.6}]
vwire m3 -20.4 $mirror_vss_y $filter_vss_rise 0.4
via 2 -20.4 $mirror_vss_y
set buffer_vss_y [expr {$buffer_y - 25.2}]
via 2 [expr {$buffer_x - 3.0}] $buffer_vss_y
vwire m3 [expr {$buffer_x - 3.0}] $vss_track $buffer_vss_y
set follower_vss_y [expr {$follower_y - 11.4}]
hwire m2 $follower_vss_y [expr {$follower_x + 23.0}] $vss_right 0.6
vwire m3 $vss_right $vss_track $follower_vss_y 2.0
rect via2 [expr {$vss_right - 0.7}] [expr {$follower_vss_y - 0.1}] [expr {$vss_right + 0.7}] [expr {$follower_vss_y + 0.1}]

# ports and probes
# vgn, vout and vsh are labelled but not made ports, since the schematic's
# front_end has only the five.
pin vdd m3 [expr {($strap_left + $strap_right) / 2.0}] [expr {$buffer_y + 10.0}]
pin vss m3 $vss_right [expr {$vss_track + 10.0}]
hwire m3 [expr {$mirror_y + 4.8}] -13.0 -11.0
pin pd m3 -12.0 [expr {$mirror_y + 4.8}]
hwire m2 [expr {$bias_y + 4.8}] [expr {$bias_x - 35.0}] [expr {$bias_x - 33.9}] 0.6
pin ibias m2 [expr {$bias_x - 34.5}] [expr {$bias_y + 4.8}]
pin out m4 [expr {$out_edge - 0.5}] $out_y
label_on vgn m5 $vgn_x 10.0
label_on vout m5 $vout_x 10.0
label_on vsh m5 $vsh_x [expr {$mirror_vsh_y + 3.0}]

select top cell
gds write front_end
quit -noprompt
