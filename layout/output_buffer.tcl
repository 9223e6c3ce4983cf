# output_buffer: tail source M1 in five rows, input pair in its own well, NMOS mirror below

source [file join [file dirname [info script]] common.tcl]
load output_buffer -silent

# tail source rows
set tail_rows [bias_rows xm1 5]
dict with tail_rows {}
set tail_x $drain_x
rect m3 [expr {$vbp_x - 0.3}] [expr {-4 * $row_pitch}] [expr {$vbp_x + 0.3}] 0.47
rect m3 [expr {$vdd_x - 0.3}] [expr {-3.5 * $row_pitch}] [expr {$vdd_x + 0.3}] [expr {0.5 * $row_pitch}]
rect nwell [expr {-$edge - 0.7}] [expr {-4 * $row_pitch - 0.8}] [expr {$edge + 0.7}] [expr {0.5 * $row_pitch + 0.6}]

# input pair: dummy, sixteen fingers, dummy
set pair_y -19.0
set pitch_pair 0.88
set pair [device sg13_lv_pmos w 1 l 0.5 nf 18 conn_gates 0 viagate 0]
place $pair xm23 0 $pair_y

# gate of the two fingers at each drain, ABBAABBA for one common centroid
set order {vp vn vn vp vp vn vn vp}
set vp_y [expr {$pair_y + 1.3}]
set vn_y [expr {$pair_y - 1.3}]
set pair_tail_y [expr {$pair_y + 2.3}]
set mirror_y [expr {$pair_y - 2.2}]
set out_y [expr {$pair_y - 3.1}]
set pair_edge [expr {9 * $pitch_pair}]

# sources up to the tail, drains down to mirror or out
for {set region 0} {$region <= 18} {incr region} {
    set x [expr {($region - 9) * $pitch_pair}]
    rect via2 [expr {$x - 0.1}] [expr {$pair_y - 0.1}] [expr {$x + 0.1}] [expr {$pair_y + 0.1}]
    if {$region % 2 || $region == 0 || $region == 18} {
        rect m3 [expr {$x - 0.1}] [expr {$pair_y - 0.15}] [expr {$x + 0.1}] $pair_tail_y
    } elseif {[lindex $order [expr {$region / 2 - 1}]] eq "vp"} {
        rect m3 [expr {$x - 0.1}] $mirror_y [expr {$x + 0.1}] [expr {$pair_y + 0.15}]
        via 2 $x $mirror_y
    } else {
        rect m3 [expr {$x - 0.1}] $out_y [expr {$x + 0.1}] [expr {$pair_y + 0.15}]
    }
}

# Each gate is contacted at both ends. The end left unused is padded to
# the Metal1 minimum area.
for {set finger 0} {$finger <= 17} {incr finger} {
    set x [expr {($finger - 8.5) * $pitch_pair}]
    if {$finger == 0 || $finger == 17} {
        rect m1 [expr {$x - 0.23}] [expr {$pair_y - 0.9}] [expr {$x + 0.23}] [expr {$pair_y - 0.64}]
    } elseif {[lindex $order [expr {($finger - 1) / 2}]] eq "vp"} {
        rect m1 [expr {$x - 0.15}] [expr {$pair_y + 0.64}] [expr {$x + 0.15}] [expr {$vp_y + 0.15}]
        rect m1 [expr {$x - 0.23}] [expr {$pair_y - 0.9}] [expr {$x + 0.23}] [expr {$pair_y - 0.64}]
        via 1 $x $vp_y
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$vn_y - 0.15}] [expr {$x + 0.15}] [expr {$pair_y - 0.64}]
        rect m1 [expr {$x - 0.23}] [expr {$pair_y + 0.64}] [expr {$x + 0.23}] [expr {$pair_y + 0.9}]
        via 1 $x $vn_y
    }
}
set first [expr {-7.5 * $pitch_pair}]
rect m2 [expr {$first - 0.2}] [expr {$vp_y - 0.2}] [expr {-$first + 0.2}] [expr {$vp_y + 0.2}]
rect m2 [expr {$first - 0.2}] [expr {$vn_y - 0.2}] [expr {-$first + 0.2}] [expr {$vn_y + 0.2}]

# Dummy gates go to the tail through the straps on either side of them
foreach side {-1 1} {
    set x [expr {$side * 8.5 * $pitch_pair}]
    rect m1 [expr {$x - 0.15}] [expr {$pair_y + 0.64}] [expr {$x + 0.15}] [expr {$vp_y + 0.15}]
    stack 1 3 $x $vp_y
    rect m3 [expr {$side * 8 * $pitch_pair}] [expr {$vp_y - 0.2}] [expr {$side * $pair_edge}] [expr {$vp_y + 0.2}]
}

# pair well, its tie and the tail bus above it
rect nwell [expr {-$pair_edge - 0.7}] [expr {$pair_y - 1.0}] [expr {$pair_edge + 0.7}] [expr {$pair_tail_y + 0.5}]
tie nsc nsd [expr {-$pair_edge + 0.5}] [expr {$pair_edge - 0.5}] $pair_tail_y
rect m2 [expr {-$pair_edge + 0.4}] [expr {$pair_tail_y - 0.2}] [expr {$pair_edge - 0.4}] [expr {$pair_tail_y + 0.2}]
rect via2 [expr {-$pair_edge + 0.6}] [expr {$pair_tail_y - 0.1}] [expr {$pair_edge - 0.6}] [expr {$pair_tail_y + 0.1}]
rect m3 [expr {-$pair_edge - 0.1}] [expr {$pair_tail_y - 0.3}] [expr {$tail_x + 0.3}] [expr {$pair_tail_y + 0.3}]
rect m3 [expr {$tail_x - 0.3}] $pair_tail_y [expr {$tail_x + 0.3}] [expr {-0.5 * $row_pitch}]

# drain buses
rect m2 [expr {-7 * $pitch_pair - 0.2}] [expr {$mirror_y - 0.3}] [expr {7 * $pitch_pair + 0.2}] [expr {$mirror_y + 0.3}]
rect m3 [expr {-5 * $pitch_pair - 0.1}] [expr {$out_y - 0.3}] [expr {$pair_edge + 2.0}] [expr {$out_y + 0.3}]

# M4 and M5 share the source between them
set mirror_pitch 4.38
set nmos_y [expr {$pair_y - 4.6}]
set vss_y [expr {$nmos_y - 1.6}]
set nmos [device sg13_lv_nmos w 1 l 4 nf 2 conn_gates 1 viagate 0]
place $nmos xm45 0 $nmos_y

# M4 drain to both gates and the mirror bus
set x [expr {-$mirror_pitch}]
rect m1 [expr {$x - 0.15}] [expr {$nmos_y + 0.64}] [expr {$x + 0.15}] [expr {$nmos_y + 0.94}]
rect via1 [expr {$x - 0.1}] [expr {$nmos_y + 0.69}] [expr {$x + 0.1}] [expr {$nmos_y + 0.89}]
rect m2 [expr {$x - 0.1}] $nmos_y [expr {$x + 0.1}] $mirror_y

# M5 drain to out
set x $mirror_pitch
rect m2 [expr {$x - 0.2}] [expr {$nmos_y - 0.47}] [expr {$x + 0.2}] [expr {$nmos_y + 0.47}]
rect via2 [expr {$x - 0.1}] [expr {$nmos_y - 0.1}] [expr {$x + 0.1}] [expr {$nmos_y + 0.1}]
rect m3 [expr {$x - 0.1}] [expr {$nmos_y - 0.15}] [expr {$x + 0.1}] $out_y

# shared source to vss and the substrate tie
rect m2 -0.1 $vss_y 0.1 $nmos_y
rect m2 [expr {-$mirror_pitch - 1.0}] [expr {$vss_y - 0.3}] [expr {$mirror_pitch + 1.0}] [expr {$vss_y + 0.3}]
tie psc psd [expr {-$mirror_pitch - 0.5}] [expr {$mirror_pitch + 0.5}] $vss_y

# ports
pin vdd m2 [expr {$edge + 0.8}] [expr {0.5 * $row_pitch}]
pin vbp m3 $vbp_x [expr {-0.5 * $row_pitch}]
pin vp m2 0 [expr {$vp_y + 0.1}]
pin vn m2 0 [expr {$vn_y - 0.1}]
pin out m3 [expr {$pair_edge + 1.5}] $out_y
pin vss m2 [expr {$mirror_pitch + 0.8}] $vss_y

select top cell
gds write output_buffer
quit -noprompt
