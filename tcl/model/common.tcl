# Shared steps of the model benches: block runs, the Verilator build, and
# the transistors' carrier gain
set root [pwd]
lappend auto_path [file join $root tcl measure]
package require mendrange::raw
package require mendrange::measure

namespace eval ::model {}

proc ::model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        ::model::fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)

# a deck from a bench body, with the corner, the cells and the wiring
proc ::model::deck {name body} {
    set channel [open [file join $::root $body]]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join $::dir $name.sp]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $::root spice front_end.spice]"
    puts $channel ".include [file join $::root benches photodiode.spice]"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $path
}

# ngspice in the run folder; any error or fallback fails the bench
proc ::model::simulate {name body} {
    set path [deck $name $body]
    set log [file join $::dir $name.log]
    set here [pwd]
    cd $::dir
    set failed [catch {exec ngspice -b $path << "" > $log 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice $name failed ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {"Error" "Transient op started" "source stepping failed" " failed!"} {
        if {[string first $pattern $text] >= 0} {
            fail "ngspice $name printed \"$pattern\", see $log"
        }
    }
    return $text
}

# block runs into parameters.txt, one "name index value" a line
proc ::model::parameters {} {
    set text [simulate blocks benches/model/blocks.sp]
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[regexp {^param (\S+) (\d+) (\S+)$} $line - name index value]} {
            if {![string is double -strict $value]} {
                fail "block run printed $name $index as \"$value\""
            }
            dict set parameters $name $index $value
        }
    }

    set tables {level f_pd f_law to_filter to_output carrier_output i_n1 v_n1
        n_ut r_out g_buffer f_buffer g_servo f_servo}
    set levels 6
    set channel [open [file join $::dir parameters.txt] w]
    foreach name $tables {
        for {set index 0} {$index < $levels} {incr index} {
            if {![dict exists $parameters $name $index]} {
                fail "block run gave no $name at level $index"
            }
            puts $channel "$name $index [dict get $parameters $name $index]"
        }
    }

    # one filter capacitor: the mean over the levels
    set sum 0.0
    for {set index 0} {$index < $levels} {incr index} {
        if {![dict exists $parameters c_filter $index]} {
            fail "block run gave no c_filter at level $index"
        }
        set sum [expr {$sum + [dict get $parameters c_filter $index]}]
    }
    puts $channel "c_filter 0 [expr {$sum / $levels}]"

    # vout's capacitance where it sets the gain: at the lowest level, because
    # at the upper levels rds takes the 10 kHz current and the reading is lost
    if {![dict exists $parameters c_out 0]} {
        fail "block run gave no c_out at the lowest level"
    }
    puts $channel "c_out 0 [dict get $parameters c_out 0]"
    puts $channel "v_dd 0 $::env(SIGNOFF_VDD)"
    close $channel
}

# build a bench around the model and run it; returns its output
proc ::model::record {bench} {
    set sources [list [file join $::root model $bench.sv] [file join $::root model front_end.sv]]
    set log [file join $::dir $bench.build.log]
    if {[catch {exec verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
            -Wno-BLKSEQ -I[file join $::root model] --Mdir [file join $::dir obj_$bench] \
            -o $bench {*}$sources \
            > $log 2>@1} message]} {
        fail "Verilator failed on $bench, see $log"
    }
    set log [file join $::dir $bench.log]
    set binary [file join $::dir obj_$bench $bench]
    if {[catch {exec $binary +parameters=[file join $::dir parameters.txt] > $log 2>@1} message]} {
        fail "$bench failed, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[string first {$finish} $text] < 0} {
        fail "$bench did not finish, see $log"
    }
    return $text
}

# a figure that a record printed as "name = value"
proc ::model::printed {text name source} {
    if {![regexp -line "^$name = (\\S+)$" $text - value]} {
        fail "$source printed no $name"
    }
    return $value
}

# carrier gain at out in mV/nA from a raw file of a 10% run, last millisecond
proc ::model::carrier_gain {raw level} {
    set plot [lindex [raw::read [file join $::dir $raw]] 0]
    set t [raw::scale $plot]
    set end [lindex $t end]
    set amplitude [measure::amplitude $t [raw::vector $plot out] 10e3 [expr {$end - 1e-3}] $end]
    return [expr {$amplitude / (0.1 * $level) * 1e-6}]
}
