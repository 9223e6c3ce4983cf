# Drawing helpers shared by the leaf-cell layouts (coordinates in um)

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A generated device, made once for each set of parameters
proc device {kind args} {
    global made
    set key [list $kind {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return $made($key)
}

# Places a device with its own origin at (x, y)
proc place {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    select cell $instance
    identify $name
    select clear
}

# One cut between metal n and metal n+1, with a square pad on both
proc via {level x y {pad 0.3}} {
    set half [expr {$pad / 2.0}]
    rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m[expr {$level + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Cuts from metal low up to metal high, with 0.4 um islands for the minimum area
proc stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y 0.4
    }
}

# Well or substrate tie along a bus, with Via1 up to it
proc tie {contact diffusion x1 x2 y} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Rows of 20 bias fingers (0.5u/2u, gates on vbp) with buses between and
# around the rows, alternating vdd and the drain net, so each row sends its
# sources one way and its drains the other. Returns the geometry as a dict
# (pitch row_pitch edge vbp_x vdd_x drain_x) for the caller's wiring.
proc bias_rows {name rows} {
    set pitch 2.38
    set row_pitch 3.2
    set edge [expr {10 * $pitch}]
    set vbp_x [expr {-$edge - 1.4}]
    set vdd_x [expr {$edge + 1.5}]
    set drain_x [expr {$edge + 3.0}]

    set finger [device sg13_lv_pmos w 0.5 l 2 nf 20 conn_gates 1 viagate 0]
    for {set row 0} {$row < $rows} {incr row} {
        place $finger ${name}_$row 0 [expr {-$row * $row_pitch}]
    }

    for {set bus 0} {$bus <= $rows} {incr bus} {
        set y [expr {$row_pitch / 2.0 - $bus * $row_pitch}]
        if {$bus % 2} {
            rect m2 [expr {-$edge - 0.3}] [expr {$y - 0.3}] [expr {$drain_x + 0.3}] [expr {$y + 0.3}]
            via 2 $drain_x $y
        } else {
            rect m2 [expr {-$edge - 0.3}] [expr {$y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$y + 0.3}]
            via 2 $vdd_x $y
            tie nsc nsd [expr {-$edge + 0.5}] [expr {$edge - 0.5}] $y
        }
    }

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {-$row * $row_pitch}]
        set up [expr {$y + $row_pitch / 2.0}]
        set down [expr {$y - $row_pitch / 2.0}]
        for {set region 0} {$region <= 20} {incr region} {
            set x [expr {($region - 10) * $pitch}]
            if {($region + $row) % 2} {
                rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $up
            } else {
                rect m2 [expr {$x - 0.1}] $down [expr {$x + 0.1}] $y
            }
        }
        rect m1 $vbp_x [expr {$y + 0.39}] [expr {-$edge}] [expr {$y + 0.55}]
        stack 1 3 $vbp_x [expr {$y + 0.47}]
    }
    return [dict create pitch $pitch row_pitch $row_pitch edge $edge \
        vbp_x $vbp_x vdd_x $vdd_x drain_x $drain_x]
}
