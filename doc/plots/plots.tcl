# Makes the datasheet's plots from a function run: tclsh plots.tcl RAW DIR
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl measure]
package require mendrange::raw

lassign $argv rawfile outdir
set plot [lindex [raw::read $rawfile] 0]
set t [raw::scale $plot]
set out [raw::vector $plot out]
set vgn [raw::vector $plot xdut.vgn]

set data [file join $outdir function.dat]
set channel [open $data w]
foreach a $t b $out c $vgn {
    puts $channel [format "%.9g %.6g %.6g" [expr {$a * 1e3}] $b $c]
}
close $channel

set script [file join $outdir function.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,600 font 'sans,10'
set output '[file join $outdir function.png]'
set multiplot layout 2,1
set xlabel 'time (ms)'
set ylabel 'voltage (V)'
set key top left
set title 'Whole front end at tt: 4 nA, 100 nA and 4 uA with a 10% carrier (extracted leaves, function bench)'
plot '$data' using 1:2 with lines lw 1 title 'out', '' using 1:3 with lines lw 2 title 'vgn'
set title 'Zoom on the 4 nA carrier'
set xrange \[2.5:3.0\]
plot '$data' using 1:2 with lines lw 1.5 title 'out', '' using 1:3 with lines lw 2 title 'vgn'
unset multiplot"
close $channel
exec gnuplot $script
