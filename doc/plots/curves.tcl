# Datasheet curves from bench runs: tclsh curves.tcl KIND RUNS DIR
#   rejection RUNS: rejection against level at each corner
#   noise RUNS: input noise against frequency at 4 nA
#   thd RUNS: THD against level at each corner, from the sweep
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl measure]
package require mendrange::raw

lassign $argv kind runs outdir

# "name = value" lines of a log
proc figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc gnuplot {name body} {
    set script [file join $::outdir $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 700,450 font 'sans,10' noenhanced"
    puts $channel "set output '[file join $::outdir $name.png]'"
    puts $channel "set grid"
    puts $channel $body
    close $channel
    exec gnuplot $script
}

switch $kind {
    rejection {
        set data [file join $outdir rejection.dat]
        set channel [open $data w]
        foreach {name level} {4n 4 40n 40 400n 400 4u 4000 20u 20000} {
            set row $level
            foreach corner {tt ss_cold ff_hot} {
                set values [figures [file join $runs spec rejection $corner run.log]]
                lappend row [dict get $values rej_${name}_db]
            }
            puts $channel [join $row " "]
        }
        close $channel
        gnuplot rejection "set logscale x
set xlabel 'ambient photocurrent (nA)'
set ylabel 'carrier on vgn below the mirror gate (dB)'
set title 'Rejection against level (rejection bench, extracted leaves)'
plot '$data' using 1:2 with linespoints lw 2 title 'tt', '' using 1:3 with linespoints lw 2 title 'ss_cold', '' using 1:4 with linespoints lw 2 title 'ff_hot', 14 with lines dt 2 title 'limit'"
    }
    noise {
        set plot [lindex [raw::read [file join $runs spec noise_spectrum tt noise_spectrum.raw]] 0]
        set data [file join $outdir noise.dat]
        set channel [open $data w]
        foreach f [raw::scale $plot] value [raw::vector $plot inoise] {
            puts $channel "$f $value"
        }
        close $channel
        gnuplot noise "set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'input noise (fA/rtHz)'
set title 'Input-referred noise at 4 nA, tt (noise_spectrum bench, extracted leaves)'
plot '$data' using 1:2 with lines lw 2 title 'input noise', 150 with lines dt 2 title 'limit at 10 kHz'"
    }
    thd {
        foreach corner {tt ss_cold ff_hot} {
            set values($corner) [figures [file join $runs spec sweep $corner post.log]]
        }
        set data [file join $outdir thd.dat]
        set channel [open $data w]
        foreach {name level} {4n 4 10n 10 20n 20 40n 40 100n 100 200n 200 400n 400
                1u 1000 2u 2000 4u 4000 10u 10000 20u 20000} {
            set row $level
            foreach corner {tt ss_cold ff_hot} {
                if {![dict exists $values($corner) thd_$name]} {
                    error "the sweep at $corner has no thd_$name"
                }
                lappend row [dict get $values($corner) thd_$name]
            }
            puts $channel [join $row " "]
        }
        close $channel
        gnuplot thd "set logscale x
set xlabel 'ambient photocurrent (nA)'
set ylabel 'THD at out, 20% carrier (%)'
set title 'THD against level (sweep bench, extracted leaves)'
plot '$data' using 1:2 with linespoints lw 2 title 'tt', '' using 1:3 with linespoints lw 2 title 'ss_cold', '' using 1:4 with linespoints lw 2 title 'ff_hot', 5 with lines dt 2 title 'limit at 4 nA and 4 uA'"
    }
    default {
        error "unknown kind $kind"
    }
}
