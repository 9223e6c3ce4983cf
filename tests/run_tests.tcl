# Runs tests/tcl/*.test, each in a child interpreter: tclsh tests/run_tests.tcl ?tcltest options?

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory [file join $here tcl] *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in [file join $here tcl]"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set broken {}

foreach file $files {
    set child [interp create]
    $child eval [list set argv0 $file]
    $child eval [list set argv $argv]

    # cleanupTests prints and clears the counters of a single file, so we
    # switch that off and read the counters ourselves
    set code [catch {
        $child eval {
            package require tcltest
            set ::tcltest::testSingleFile false
        }
        $child eval [list source -encoding utf-8 $file]
    } message]
    array set counts {Total 0 Passed 0 Skipped 0 Failed 0}
    catch {array set counts [$child eval {array get ::tcltest::numTests}]}
    interp delete $child

    # a file that stops early counts as one more failure
    if {$code} {
        puts "[file tail $file]: error outside a test: $message"
        incr counts(Total)
        incr counts(Failed)
        lappend broken [file tail $file]
    }
    set line "[file tail $file]:"
    foreach key {Total Passed Skipped Failed} {
        append line "\t$key $counts($key)"
    }
    puts $line

    incr passed $counts(Passed)
    incr failed $counts(Failed)
    incr skipped $counts(Skipped)
}

if {[llength $broken]} {
    puts "files that stopped with an error: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
