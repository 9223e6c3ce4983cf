# level_follower: bias source B in two rows, follower F in its own well below

source [file join [file dirname [info script]] common.tcl]
load level_follower -silent

# bias rows
set bias [bias_rows xb 2]
dict with bias {}
set out_x $drain_x
rect m3 [expr {$vbp_x - 0.3}] [expr {-$row_pitch - 0.5}] [expr {$vbp_x + 0.3}] 0.67
rect m3 [expr {$vdd_x - 0.3}] [expr {-1.5 * $row_pitch}] [expr {$vdd_x + 0.3}] [expr {0.5 * $row_pitch}]
rect nwell [expr {-$edge - 0.7}] [expr {-1.5 * $row_pitch - 0.6}] [expr {$edge + 0.7}] [expr {0.5 * $row_pitch + 0.6}]

# Follower, with its well tied to out above it and vss below. The 0.3 um
# fingers leave too little Metal1 on each contact, so every one is widened.
set follower_x [expr {$edge - 5.0}]
set follower_y -9.6
set follower [device sg13_lv_pmos w 0.3 l 2 nf 4 conn_gates 1 viagate 0]
place $follower xf $follower_x $follower_y
set tie_y [expr {$follower_y + 1.6}]
set vss_y [expr {$follower_y - 1.8}]
set follower_edge [expr {2 * $pitch}]
rect nwell [expr {$follower_x - $follower_edge - 1.0}] [expr {$follower_y - 0.9}] [expr {$follower_x + $follower_edge + 1.0}] [expr {$tie_y + 0.5}]
tie nsc nsd [expr {$follower_x - $follower_edge}] [expr {$follower_x + $follower_edge}] $tie_y
rect m2 [expr {$follower_x - $follower_edge - 0.3}] [expr {$tie_y - 0.3}] [expr {$out_x + 0.3}] [expr {$tie_y + 0.3}]
via 2 $out_x $tie_y
rect m3 [expr {$out_x - 0.3}] [expr {$tie_y - 0.3}] [expr {$out_x + 0.3}] [expr {-0.5 * $row_pitch}]
for {set region 0} {$region <= 4} {incr region} {
    set x [expr {$follower_x + ($region - 2) * $pitch}]
    rect m1 [expr {$x - 0.3}] [expr {$follower_y - 0.105}] [expr {$x + 0.3}] [expr {$follower_y + 0.105}]
    if {$region % 2} {
        rect m2 [expr {$x - 0.1}] $vss_y [expr {$x + 0.1}] $follower_y
    } else {
        rect m2 [expr {$x - 0.1}] $follower_y [expr {$x + 0.1}] $tie_y
    }
}
rect m2 [expr {$follower_x - $follower_edge - 0.3}] [expr {$vss_y - 0.3}] [expr {$follower_x + $follower_edge + 0.3}] [expr {$vss_y + 0.3}]
tie psc psd [expr {$follower_x - $follower_edge}] [expr {$follower_x + $follower_edge}] $vss_y

# gate bar out to the in port
set in_x [expr {$follower_x - $follower_edge - 1.5}]
rect m1 $in_x [expr {$follower_y - 0.45}] [expr {$follower_x - $follower_edge}] [expr {$follower_y - 0.29}]
stack 1 3 $in_x [expr {$follower_y - 0.37}]

# ports
pin vdd m2 0 [expr {0.5 * $row_pitch}]
pin vss m2 $follower_x $vss_y
pin vbp m3 $vbp_x [expr {-0.5 * $row_pitch}]
pin in m3 $in_x [expr {$follower_y - 0.37}]
pin out m2 0 [expr {-0.5 * $row_pitch}]

select top cell
gds write level_follower
quit -noprompt
