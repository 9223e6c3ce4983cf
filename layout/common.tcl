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
