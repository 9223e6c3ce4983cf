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

# follower, with its well tied to out above it and vss below
set follower_x [expr {$edge - 2.0}]
set follower_y -9.6
set follower [device sg13_lv_pmos w 1 l 0.5 nf 1 conn_gates 0 viagate 0]
place $follower xf $follower_x $follower_y
set source_x [expr {$follower_x - 0.44}]
set drain_x [expr {$follower_x + 0.44}]
set tie_y [expr {$follower_y + 1.8}]
set vss_y [expr {$follower_y - 1.8}]
rect nwell [expr {$follower_x - 2.0}] [expr {$follower_y - 0.9}] [expr {$follower_x + 2.0}] [expr {$tie_y + 0.5}]
tie nsc nsd [expr {$follower_x - 1.2}] [expr {$follower_x + 1.2}] $tie_y
rect m2 [expr {$follower_x - 1.4}] [expr {$tie_y - 0.3}] [expr {$out_x + 0.3}] [expr {$tie_y + 0.3}]
via 2 $out_x $tie_y
rect m3 [expr {$out_x - 0.3}] [expr {$tie_y - 0.3}] [expr {$out_x + 0.3}] [expr {-0.5 * $row_pitch}]
rect m2 [expr {$source_x - 0.1}] $follower_y [expr {$source_x + 0.1}] $tie_y
rect m2 [expr {$drain_x - 0.1}] $vss_y [expr {$drain_x + 0.1}] $follower_y
rect m2 [expr {$follower_x - 1.4}] [expr {$vss_y - 0.3}] [expr {$follower_x + 1.4}] [expr {$vss_y + 0.3}]
tie psc psd [expr {$follower_x - 1.2}] [expr {$follower_x + 1.2}] $vss_y

# The gate leaves on Metal1 past the source strap, because a via on
# the pad itself would sit too close to the source and drain straps.
# The top pad is grown to the Metal1 minimum area.
set in_x [expr {$follower_x - 1.5}]
rect m1 $in_x [expr {$follower_y - 0.8}] $follower_x [expr {$follower_y - 0.64}]
stack 1 3 $in_x [expr {$follower_y - 0.72}]
rect m1 [expr {$follower_x - 0.23}] [expr {$follower_y + 0.64}] [expr {$follower_x + 0.23}] [expr {$follower_y + 0.9}]

# ports
pin vdd m2 0 [expr {0.5 * $row_pitch}]
pin vss m2 $follower_x $vss_y
pin vbp m3 $vbp_x [expr {-0.5 * $row_pitch}]
pin in m3 $in_x [expr {$follower_y - 0.72}]
pin out m2 0 [expr {-0.5 * $row_pitch}]

select top cell
gds write level_follower
quit -noprompt
