# Gain against ambient from a model_sweep run: tclsh gain.tcl LOG DIR
lassign $argv log outdir
set channel [open $log]
set text [read $channel]
close $channel

set names {4n 12n6 40n 126n 400n 1u26 4u 12u6}
set data [file join $outdir gain.dat]
set channel [open $data w]
foreach name $names index {0 1 2 3 4 5 6 7} {
    foreach kind {model transistors} {
        if {![regexp -line "^${kind}_$name = (\\S+)$" $text - value($kind)]} {
            error "$log has no ${kind}_$name"
        }
    }
    set level [expr {4.0 * 10.0 ** (0.5 * $index)}]
    puts $channel "$level $value(model) $value(transistors)"
}
close $channel

set script [file join $outdir gain.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 700,450 font 'sans,10' noenhanced
set output '[file join $outdir gain.png]'
set logscale xy
set xlabel 'ambient photocurrent (nA)'
set ylabel 'carrier gain at out (mV/nA)'
set grid
set title 'Gain against ambient at tt, 10% carrier (model_sweep: model and extracted leaves)'
plot '$data' using 1:3 with linespoints lw 2 pt 7 title 'transistors', '' using 1:2 with linespoints lw 1 pt 6 title 'model'"
close $channel
exec gnuplot $script
