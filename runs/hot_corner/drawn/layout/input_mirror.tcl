# input_mirror: unit rows over the law chain and the turnaround, coupling capacitors below

source [file join [file dirname [info script]] common.tcl]
load input_mirror -silent

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc riser {x y1 y2} {
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# The contacts of a 0.3 um finger hold less than the Metal1 and Metal2
# minimum areas, so each one is grown upwards. Gates are contacted only
# below (topc 0) to leave room for it, which moves the generated cell
# 0.095 um up against its contacts, so every place takes that off.
set lift 0.095

proc grow {x row} {
    rect m1 [expr {$x - 0.15}] [expr {$row - 0.105}] [expr {$x + 0.15}] [expr {$row + 0.35}]
    rect m2 [expr {$x - 0.1}] [expr {$row - 0.145}] [expr {$x + 0.1}] [expr {$row + 0.6}]
}

# Every signal leaves its row on a Metal2 stub to a Metal3 track in the
# channel below. Tracks are drawn at the end, from their stubs out to the
# net's Metal4 trunk at the side of the block.
proc channel {row nets} {
    set tracks {}
    set y [expr {$row - 1.1}]
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y - 0.7}]
    }
    return $tracks
}

proc drop {net x from tracks} {
    global taps
    set y [dict get $tracks $net]
    stub $x $from $y
    via 2 $x $y
    lappend taps($net,$y) $x
}

# gate strap on the bottom pads, tapped at a gate centre
proc gate_drop {net x row tracks {pad 0.37}} {
    set y [expr {$row - $pad}]
    via 1 $x $y
    drop $net $x $y $tracks
}

proc vdd_bus {row x1 x2} {
    global vdd_x vdd_rails
    set y [expr {$row + 1.2}]
    rect m2 $x1 [expr {$y - 0.3}] $vdd_x [expr {$y + 0.3}]
    tie nsc nsd [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y
    stack 2 4 $vdd_x $y
    lappend vdd_rails $y
    return $y
}

# trunks
array set trunk {pd -37.5 leggate -38.5 copy 38.5 mid 39.5 s1 40.5 vsh 41.5 low 42.5}
set vdd_x 37.5

# units and stacks
set unit_pitch 2.89
set stack_pitch 2.38
set contact 1.19
set unit [device sg13_lv_pmos w 0.3 l 2 nf 1 conn_gates 1 topc 0 viagate 0]

# A row of single units, each on its own diffusion so that neighbours may
# drain into different nets. Slots are given as drain nets, with "dummy"
# for a unit tied off to vdd. The gate strap joins runs of active slots.
proc unit_row {name row bus slots tracks} {
    global unit unit_pitch contact lift
    set count [llength $slots]
    set previous ""
    for {set slot 0} {$slot < $count} {incr slot} {
        set kind [lindex $slots $slot]
        set x [expr {($slot - ($count - 1) / 2.0) * $unit_pitch}]
        place $unit ${name}_$slot $x [expr {$row - $lift}]
        set source [expr {$x - $contact}]
        set drain [expr {$x + $contact}]
        grow $source $row
        grow $drain $row
        stub $source $row $bus
        if {$kind eq "dummy"} {
            stub $drain $row $bus
            rect m1 [expr {$source - 0.05}] [expr {$row - 0.45}] [expr {$source + 0.15}] $row
            set previous ""
            continue
        }
        drop $kind $drain $row $tracks
        if {$previous ne ""} {
            rect m1 $previous [expr {$row - 0.45}] $x [expr {$row - 0.29}]
        }
        set previous $x
    }
}

proc stack_gate_x {x count gate} {
    global stack_pitch
    return [expr {$x + ($gate + 0.5 - $count / 2.0) * $stack_pitch}]
}

proc stack_region_x {x count region} {
    global stack_pitch
    return [expr {$x + ($region - $count / 2.0) * $stack_pitch}]
}

# Series stacks share one diffusion and leave their inner contacts open, so
# Magic extracts them as separate units in series.
proc stack_row {name x row count} {
    global lift
    place [device sg13_lv_pmos w 0.3 l 2 nf $count conn_gates 1 topc 0 viagate 0] $name $x [expr {$row - $lift}]
    for {set region 0} {$region <= $count} {incr region} {
        grow [stack_region_x $x $count $region] $row
    }
}

# leg, mirror and leg rows, with P0 at the centre
# The leg rows sit symmetrically above and below the mirror row, and the
# inner dummy left of P0 balances PC1 on its right.
set leg_slots [concat dummy [lrepeat 15 pd] dummy]
set mirror_slots [concat dummy [lrepeat 10 vout] dummy pd copy [lrepeat 10 vout] dummy]

# row 0: leg over PC2, split in halves of four
set row0 0.0
set bus0 [vdd_bus $row0 -35.2 35.2]
set tracks0 [channel $row0 {pd pc2_4 leggate mid}]
unit_row xleg_top $row0 $bus0 $leg_slots $tracks0
gate_drop leggate 0.0 $row0 $tracks0
stack_row xpc2_source -30.0 $row0 4
stack_row xpc2_drain 30.0 $row0 4
stub [stack_region_x -30.0 4 0] $row0 $bus0
drop pc2_4 [stack_region_x -30.0 4 4] $row0 $tracks0
drop pc2_4 [stack_region_x 30.0 4 0] $row0 $tracks0
drop mid [stack_region_x 30.0 4 4] $row0 $tracks0
gate_drop pd [stack_gate_x -30.0 4 1] $row0 $tracks0
gate_drop pd [stack_gate_x 30.0 4 2] $row0 $tracks0

# row 1: P2, P0, PC1
set row1 [expr {[dict get $tracks0 mid] - 2.3}]
set bus1 [vdd_bus $row1 -36.4 36.4]
set tracks1 [channel $row1 {pd copy vout}]
unit_row xmirror $row1 $bus1 $mirror_slots $tracks1
gate_drop pd [expr {-6 * $unit_pitch}] $row1 $tracks1
gate_drop pd [expr {6 * $unit_pitch}] $row1 $tracks1

# row 2: leg
set row2 [expr {[dict get $tracks1 vout] - 2.3}]
set bus2 [vdd_bus $row2 -25.0 25.0]
set tracks2 [channel $row2 {pd leggate}]
unit_row xleg_bottom $row2 $bus2 $leg_slots $tracks2
gate_drop leggate 0.0 $row2 $tracks2

# row 3: P1, D1 and B2
set row3 [expr {[dict get $tracks2 leggate] - 2.3}]
set bus3 [vdd_bus $row3 -34.5 28.3]
set tracks3 [channel $row3 {pd vgn s1 legdrive vbp}]
set p1_x -16.0
stack_row xp1 $p1_x $row3 15
stub [stack_region_x $p1_x 15 0] $row3 $bus3
drop vgn [stack_region_x $p1_x 15 15] $row3 $tracks3
gate_drop pd [stack_gate_x $p1_x 15 7] $row3 $tracks3
set d1_x 13.0
stack_row xd1 $d1_x $row3 8
for {set region 0} {$region <= 8} {incr region} {
    set x [stack_region_x $d1_x 8 $region]
    if {$region % 2} {
        drop s1 $x $row3 $tracks3
    } else {
        stub $x $row3 $bus3
    }
}
gate_drop s1 [stack_gate_x $d1_x 8 4] $row3 $tracks3
set b2_x 26.5
place [device sg13_lv_pmos w 0.5 l 2 nf 1 conn_gates 1 viagate 0] xb2 $b2_x $row3
stub [expr {$b2_x - $contact}] $row3 $bus3
drop legdrive [expr {$b2_x + $contact}] $row3 $tracks3
gate_drop vbp $b2_x $row3 $tracks3 0.47
foreach {net x} [list vgn [stack_region_x $p1_x 15 15] vbp $b2_x] {
    set y [dict get $tracks3 $net]
    rect m3 [expr {$x - 1.0}] [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
}
rect nwell -36.8 [expr {$row3 - 0.6}] 36.8 [expr {$bus0 + 0.6}]

# row 4: D2 and D3, each in its own well tied to its source
# The well ties join their nets through a stub across the row at a gate
# centre, clear of the source and drain contacts.
set row4 [expr {[dict get $tracks3 vbp] - 2.3}]
set tracks4 [channel $row4 {vsh low s1 mid}]
set well_y [expr {$row4 + 1.2}]
proc well_row {name x row well_y source drain gate tracks mode} {
    global stack_pitch
    stack_row $name $x $row 8
    for {set region 0} {$region <= 8} {incr region} {
        set at [stack_region_x $x 8 $region]
        if {$region == 0 || ($mode eq "parallel" && $region % 2 == 0)} {
            stub $at $row $well_y
        } elseif {$region == 8 || $mode eq "parallel"} {
            drop $drain $at $row $tracks
        }
    }
    gate_drop $gate [stack_gate_x $x 8 3] $row $tracks
    set through [stack_gate_x $x 8 5]
    stub $through $well_y $row
    drop $source $through $row $tracks
    set half [expr {4 * $stack_pitch}]
    rect m2 [expr {$x - $half - 0.3}] [expr {$well_y - 0.3}] [expr {$x + $half + 0.3}] [expr {$well_y + 0.3}]
    tie nsc nsd [expr {$x - $half}] [expr {$x + $half}] $well_y
    rect nwell [expr {$x - $half - 0.6}] [expr {$row - 0.6}] [expr {$x + $half + 0.6}] [expr {$well_y + 0.6}]
}
well_row xd2 -11.5 $row4 $well_y s1 vsh vsh $tracks4 parallel
well_row xd3 11.5 $row4 $well_y mid low low $tracks4 series

# rows 5 and 6: F2, 52 units in one well on legdrive
# The two halves meet on a Metal2 jumper at their right ends.
set row5 [expr {[dict get $tracks4 mid] - 2.3}]
set tracks5 [channel $row5 {low legdrive}]
set row6 [expr {[dict get $tracks5 legdrive] - 1.1}]
set f2_y [expr {$row5 + 1.2}]
stack_row xf2_source 0.0 $row5 26
stack_row xf2_drain 0.0 $row6 26
set f2_end [stack_region_x 0.0 26 26]
stub [expr {-$f2_end}] $row5 $f2_y
stub $f2_end $row6 $row5
gate_drop low [stack_gate_x 0.0 26 12] $row5 $tracks5
stub [stack_gate_x 0.0 26 20] $f2_y $row5
drop legdrive [stack_gate_x 0.0 26 20] $row5 $tracks5
rect m2 [expr {-$f2_end - 0.3}] [expr {$f2_y - 0.3}] [expr {$f2_end + 0.3}] [expr {$f2_y + 0.3}]
tie nsc nsd [expr {-$f2_end}] $f2_end $f2_y
rect nwell [expr {-$f2_end - 0.6}] [expr {$row6 - 0.6}] [expr {$f2_end + 0.6}] [expr {$f2_y + 0.6}]

# row 7: NMOS turnaround
# One diffusion carries all sixteen four-unit stacks, so that the sides
# share vss and copy contacts and alternate every four fingers:
# vsh ns1 ns2 ns3 vss nm3 nm2 nm1 copy nm1 nm2 nm3 vss ns3 ns2 ns1 vsh.
set tracks6 [channel $row6 {low copy vsh nm1 nm2 nm3 ns1 ns2 ns3}]
gate_drop low [stack_gate_x 0.0 26 12] $row6 $tracks6
set row7 [expr {[dict get $tracks6 ns3] - 1.1}]
set vss_y [expr {$row7 - 1.2}]
stub [expr {-$f2_end}] $row6 $vss_y
set turn_pitch 0.51
set period {vsh ns1 ns2 ns3 vss nm3 nm2 nm1 copy nm1 nm2 nm3 vss ns3 ns2 ns1}
place [device sg13_lv_nmos w 0.3 l 0.13 nf 64 conn_gates 1 topc 0 viagate 0] xturn 0.0 [expr {$row7 - $lift}]
for {set region 0} {$region <= 64} {incr region} {
    set x [expr {($region - 32) * $turn_pitch}]
    set net [lindex $period [expr {$region % 16}]]
    grow $x $row7
    if {$net eq "vss"} {
        stub $x $row7 $vss_y
    } else {
        drop $net $x $row7 $tracks6
    }
}
set nt_x 18.2
place [device sg13_lv_nmos w 0.3 l 0.13 nf 4 conn_gates 1 topc 0 viagate 0] xnt $nt_x [expr {$row7 - $lift}]
for {set region 0} {$region <= 4} {incr region} {
    grow [expr {$nt_x + ($region - 2) * $turn_pitch}] $row7
}
drop low [expr {$nt_x - 2 * $turn_pitch}] $row7 $tracks6
stub [expr {$nt_x + 2 * $turn_pitch}] $row7 $vss_y
set turn_end [expr {32 * $turn_pitch}]
rect m1 [expr {-$turn_end - 0.9}] [expr {$row7 - 0.45}] [expr {$nt_x + 2 * $turn_pitch - 0.255}] [expr {$row7 - 0.29}]
via 1 [expr {-$turn_end - 0.75}] [expr {$row7 - 0.37}]
drop copy [expr {-$turn_end - 0.75}] [expr {$row7 - 0.37}] $tracks6
rect m2 [expr {-$f2_end - 0.3}] [expr {$vss_y - 0.3}] [expr {$nt_x + 1.5}] [expr {$vss_y + 0.3}]
tie psc psd [expr {-$turn_end}] [expr {$nt_x + 1.0}] $vss_y

# tracks and trunks
foreach key [array names taps] {
    lassign [split $key ,] net y
    set xs [lsort -real $taps($key)]
    set left [lindex $xs 0]
    set right [lindex $xs end]
    if {[info exists trunk($net)]} {
        set left [expr {min($left, $trunk($net))}]
        set right [expr {max($right, $trunk($net))}]
        via 3 $trunk($net) $y
        lappend trunk_y($net) $y
    }
    rect m3 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
}
foreach net [array names trunk_y] {
    set ys [lsort -real $trunk_y($net)]
    riser $trunk($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
}
set vdd_rails [lsort -real $vdd_rails]
riser $vdd_x [expr {[lindex $vdd_rails 0] - 0.2}] [expr {[lindex $vdd_rails end] + 0.2}]

# coupling capacitors
# The generator joins its units only within a column. Metal5 between the
# columns and a TopMetal1 strap above them join the two, and the strap sits
# 2 um above the plates for TM1.b and MIM.e.
set strap_y [expr {$vss_y - 2.5}]
set cap_y [expr {$strap_y - 33.5}]
set cap [device cap_cmim w 30 l 30 nx 2 ny 2]
place $cap xc 0 $cap_y
rect m5 -0.3 [expr {$cap_y - 31.5}] 0.3 [expr {$cap_y + 31.5}]
set pd_x $trunk(pd)
riser $pd_x $strap_y [lindex $trunk_y(pd) end]
via 4 $pd_x $strap_y 0.4
rect via5 [expr {$pd_x - 0.31}] [expr {$strap_y - 0.31}] [expr {$pd_x + 0.31}] [expr {$strap_y + 0.31}]
rect m6 [expr {$pd_x - 0.82}] [expr {$strap_y - 0.82}] 16.72 [expr {$strap_y + 0.82}]
foreach side {-1 1} {
    rect m6 [expr {$side * 15.08}] [expr {$cap_y + 31.5}] [expr {$side * 16.72}] $strap_y
}

set legdrive_x 23.0
rect m5 [expr {$legdrive_x - 0.5}] [expr {$cap_y + 31.0}] [expr {$legdrive_x + 0.5}] [expr {$strap_y + 0.4}]
via 4 $legdrive_x $strap_y 0.4
foreach y [list [dict get $tracks3 legdrive] [dict get $tracks5 legdrive]] {
    via 3 $legdrive_x $y
}
riser $legdrive_x $strap_y [expr {[dict get $tracks3 legdrive] + 0.2}]
rect m3 [expr {$legdrive_x - 0.15}] [expr {[dict get $tracks5 legdrive] - 0.15}] \
    [expr {[stack_gate_x 0.0 26 20] + 0.15}] [expr {[dict get $tracks5 legdrive] + 0.15}]
rect m3 [expr {$legdrive_x - 0.15}] [expr {[dict get $tracks3 legdrive] - 0.15}] \
    [expr {$b2_x + $contact + 0.15}] [expr {[dict get $tracks3 legdrive] + 0.15}]

# ports
pin vdd m2 36.0 $bus0
pin vss m2 -25.0 $vss_y
pin pd m3 0 [dict get $tracks1 pd]
pin vgn m3 [expr {[stack_region_x $p1_x 15 15] + 0.6}] [dict get $tracks3 vgn]
pin vout m3 0 [dict get $tracks1 vout]
pin vsh m3 0.25 [dict get $tracks6 vsh]
pin mid m3 36.0 [dict get $tracks0 mid]
pin vbp m3 [expr {$b2_x + 0.6}] [dict get $tracks3 vbp]
pin legdrive m3 22.0 [dict get $tracks5 legdrive]
pin leggate m3 -1.0 [dict get $tracks0 leggate]

select top cell
gds write input_mirror
quit -noprompt
