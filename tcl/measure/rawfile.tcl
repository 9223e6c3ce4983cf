# ngspice raw file reader

package require Tcl 8.6
package provide mendrange::raw 1.0

namespace eval ::raw {}

proc ::raw::Fail {path message} {
    return -code error -errorcode {MENDRANGE RAW} "raw file \"$path\": $message"
}

proc ::raw::read {path} {
    if {![file exists $path]} {
        Fail $path "no such file"
    }
    if {![file isfile $path]} {
        Fail $path "not a regular file"
    }
    if {[catch {open $path rb} channel]} {
        Fail $path "cannot open: $channel"
    }
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        Fail $path "file is empty"
    }

    set plots {}
    set position 0
    set length [string length $bytes]
    while {$position < $length} {
        set number [expr {[llength $plots] + 1}]
        lassign [ReadHeader $path $bytes $position $number] plot position
        if {[dict get $plot format] eq "binary"} {
            lassign [ReadBinary $path $bytes $position $plot $number] plot position
        } else {
            lassign [ReadAscii $path $bytes $position $plot $number] plot position
        }
        dict unset plot format
        lappend plots $plot

        # ASCII plots end in blank lines
        while {$position < $length
               && [string is space [string index $bytes $position]]} {
            incr position
        }
    }
    return $plots
}

proc ::raw::ReadHeader {path bytes position number} {
    set where "plot $number header"
    set plot [dict create file $path title "" plotname "" flags real \
                  names {} types {}]
    set variableCount ""
    set pointCount ""
    set first 1

    while 1 {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            if {$first} {
                Fail $path "$where is cut off"
            }
            Fail $path "$where ends before its Binary: or Values: line"
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {$first} {
            if {![string match "Title:*" $line]} {
                Fail $path "$where does not start with a Title: line\
                    (found \"[Shorten $line]\")"
            }
            set first 0
        }

        if {![regexp {^([^:\t]+):\s*(.*?)\s*$} $line -> key value]} {
            Fail $path "$where has a garbled line \"[Shorten $line]\""
        }
        switch -- [string tolower $key] {
            title    { dict set plot title $value }
            plotname { dict set plot plotname $value }
            flags {
                dict set plot flags [expr {"complex" in [string tolower $value]
                                           ? "complex" : "real"}]
            }
            "no. variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    Fail $path "$where has a bad variable count \"$value\""
                }
                set variableCount $value
            }
            "no. points" {
                if {![string is integer -strict $value] || $value < 0} {
                    Fail $path "$where has a bad point count \"$value\""
                }
                set pointCount $value
            }
            variables {
                if {$variableCount eq ""} {
                    Fail $path "$where lists variables before giving their count"
                }
                set position [ReadVariables $path $bytes $position \
                                  $variableCount $where plot]
            }
            binary - values {
                if {$pointCount eq "" || [llength [dict get $plot names]] == 0} {
                    Fail $path "$where lacks a No. Points: or Variables: section"
                }
                dict set plot format [expr {[string tolower $key] eq "binary"
                                            ? "binary" : "ascii"}]
                dict set plot points $pointCount
                return [list $plot $position]
            }
            default {}
        }
    }
}

proc ::raw::ReadVariables {path bytes position count where plotVar} {
    upvar 1 $plotVar plot
    set names {}
    set types {}
    for {set index 0} {$index < $count} {incr index} {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            Fail $path "$where ends inside the variable list"
        }
        set line [string range $bytes $position [expr {$end - 1}]]
        set position [expr {$end + 1}]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            Fail $path "$where has a garbled variable line\
                \"[Shorten [string trim $line]]\" where variable $index belongs"
        }
        lappend names [lindex $fields 1]
        lappend types [lindex $fields 2]
    }
    dict set plot names $names
    dict set plot types $types
    return $position
}

proc ::raw::ReadBinary {path bytes position plot number} {
    set names [dict get $plot names]
    set variables [llength $names]
    set points [dict get $plot points]
    set width [expr {[dict get $plot flags] eq "complex" ? 2 : 1}]
    set count [expr {$points * $variables * $width}]
    set needed [expr {$count * 8}]
    set present [expr {[string length $bytes] - $position}]
    if {$present < $needed} {
        Fail $path "plot $number binary data is truncated\
            ($points points of $variables variables need $needed bytes,\
            $present present)"
    }

    binary scan $bytes @${position}q$count values
    set position [expr {$position + $needed}]

    # trailing bytes must be the next plot
    if {$position < [string length $bytes]
        && [string range $bytes $position [expr {$position + 5}]] ne "Title:"} {
        set extra [expr {[string length $bytes] - $position}]
        Fail $path "plot $number is followed by $extra bytes that are not a\
            plot header (wrong No. Points: value $points?)"
    }

    dict set plot data [Columns $path $values $names $width $number]
    return [list $plot $position]
}

proc ::raw::ReadAscii {path bytes position plot number} {
    set names [dict get $plot names]
    set variables [llength $names]
    set points [dict get $plot points]
    set complex [expr {[dict get $plot flags] eq "complex"}]

    set end [string first "\nTitle:" $bytes $position]
    if {$end < 0} {
        set end [string length $bytes]
    }
    set tokens [regexp -all -inline {\S+} [string range $bytes $position $end]]
    set stride [expr {$variables + 1}]
    if {[llength $tokens] < $points * $stride} {
        set found [expr {[llength $tokens] / $stride}]
        Fail $path "plot $number ASCII data ends after $found of $points points"
    }
    if {[llength $tokens] > $points * $stride} {
        Fail $path "plot $number ASCII data holds more than the $points points\
            its header declares"
    }

    set values {}
    set index 0
    foreach token $tokens {
        set column [expr {$index % $stride}]
        set point [expr {$index / $stride}]
        incr index
        if {$column == 0} {
            if {$token ne $point} {
                Fail $path "plot $number ASCII data has \"[Shorten $token]\"\
                    where point number $point belongs"
            }
            continue
        }
        set name [lindex $names [expr {$column - 1}]]
        if {$complex} {
            set parts [split $token ,]
            if {[llength $parts] != 2
                || ![IsNumber [lindex $parts 0]] || ![IsNumber [lindex $parts 1]]} {
                Fail $path "plot $number point $point has a non-numeric value\
                    \"[Shorten $token]\" for $name"
            }
            lappend values {*}$parts
        } else {
            if {![IsNumber $token]} {
                Fail $path "plot $number point $point has a non-numeric value\
                    \"[Shorten $token]\" for $name"
            }
            lappend values $token
        }
    }

    set width [expr {$complex ? 2 : 1}]
    dict set plot data [Columns $path $values $names $width $number]
    return [list $plot [expr {$end + 1}]]
}

# point-major values to one list per vector
proc ::raw::Columns {path values names width number} {
    set variables [llength $names]
    set stride [expr {$variables * $width}]
    set total [llength $values]
    set data [dict create]
    for {set column 0} {$column < $variables} {incr column} {
        set list {}
        if {$width == 1} {
            for {set index $column} {$index < $total} {incr index $stride} {
                lappend list [lindex $values $index]
            }
        } else {
            for {set index [expr {2 * $column}]} {$index < $total} {incr index $stride} {
                lappend list [lrange $values $index [expr {$index + 1}]]
            }
        }
        set name [lindex $names $column]
        if {[lsearch -glob -nocase [concat {*}$list] *nan*] >= 0} {
            Fail $path "plot $number vector $name holds NaN values"
        }
        dict set data $name $list
    }
    return $data
}

proc ::raw::IsNumber {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text]}
}

proc ::raw::Shorten {text} {
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    # keep binary garbage out of messages
    regsub -all {[^\x20-\x7e]} $text ? text
    return $text
}

# vector names reduced to one spelling: v(x) -> x, x#branch -> i(x)
proc ::raw::Canonical {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        return $inner
    }
    if {[regexp {^(.*)#branch$} $name -> inner]} {
        return "i($inner)"
    }
    return $name
}

proc ::raw::vector {plot name} {
    set data [dict get $plot data]
    set names [dict get $plot names]

    set exact [lsearch -exact -nocase $names $name]
    if {$exact >= 0} {
        return [dict get $data [lindex $names $exact]]
    }
    set wanted [Canonical $name]
    foreach candidate $names {
        if {[Canonical $candidate] eq $wanted} {
            return [dict get $data $candidate]
        }
    }

    set path [expr {[dict exists $plot file] ? [dict get $plot file] : "?"}]
    Fail $path "plot \"[dict get $plot plotname]\" has no vector \"$name\",\
        it holds: [join $names {, }]"
}

# first vector of a plot (time or frequency)
proc ::raw::scale {plot} {
    dict get [dict get $plot data] [lindex [dict get $plot names] 0]
}

proc ::raw::find {plots pattern} {
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            return $plot
        }
    }
    set path [expr {[llength $plots] ? [dict get [lindex $plots 0] file] : "?"}]
    set held [lmap plot $plots {dict get $plot plotname}]
    Fail $path "no plot named \"$pattern\", it holds: [join $held {, }]"
}
