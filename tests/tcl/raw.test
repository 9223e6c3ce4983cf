# Tests of the ngspice raw file reader

source [file join [file dirname [info script]] helpers.tcl]

# transient records
test raw-1.1 {binary transient plot keeps names as written} -body {
    set plot [lindex [raw::read [case sine_bin.raw]] 0]
    list [dict get $plot plotname] [dict get $plot flags] [dict get $plot names]
} -result {{Transient Analysis} real {time v(sig) v(inv) v(dist) v(xdut.vgn)}}

test raw-1.2 {binary record spans the simulated 0.5 ms} -match near -body {
    set time [raw::scale [lindex [raw::read [case sine_bin.raw]] 0]]
    list [lindex $time 0] [lindex $time end]
} -result {0 0.5e-3 +- 1e-12}

test raw-1.3 {ASCII and binary files of one run agree} -match near -body {
    set binary [raw::vector [lindex [raw::read [case sine_bin.raw]] 0] v(sig)]
    set ascii [raw::vector [lindex [raw::read [case sine_asc.raw]] 0] v(sig)]
    if {[llength $ascii] != [llength $binary]} {
        error "lengths differ: [llength $ascii] and [llength $binary]"
    }
    set largest 0.0
    foreach a $ascii b $binary {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    set largest
} -result {0 +- 1e-12}

test raw-1.4 {small RC record starts at rest} -match near -body {
    set plot [lindex [raw::read [case small_asc.raw]] 0]
    list [llength [raw::scale $plot]] [lindex [raw::vector $plot b] 0]
} -result {34 0 +- 1e-12}

test raw-1.5 {padded point count from a batch run} -match near -body {
    set plot [lindex [raw::read [case batch_bin.raw]] 0]
    list [llength [raw::scale $plot]] [lindex [raw::scale $plot] end]
} -result {34 1e-3 +- 1e-12}

# vector look-up
test raw-2.1 {look-up ignores case and the v() wrapper} -body {
    set plot [lindex [raw::read [case sine_bin.raw]] 0]
    set reference [raw::vector $plot v(xdut.vgn)]
    lmap name {xdut.vgn V(XDUT.VGN) Xdut.Vgn} {
        expr {[raw::vector $plot $name] eq $reference}
    }
} -result {1 1 1}

test raw-2.2 {v(x) finds a vector written as x} -body {
    set plot [dict create file x.raw plotname test names {time out} \
                  data {time {0 1} out {0.5 0.7}}]
    raw::vector $plot v(out)
} -result {0.5 0.7}

test raw-2.3 {branch currents under both spellings} -body {
    set plot [lindex [raw::read [case batch_bin.raw]] 0]
    expr {[raw::vector $plot v1#branch] eq [raw::vector $plot I(V1)]}
} -result 1

test raw-2.4 {missing vector names the file and lists its vectors} -body {
    raw::vector [lindex [raw::read [case sine_bin.raw]] 0] v(out)
} -returnCodes error -match glob \
    -result {raw file "*sine_bin.raw": plot "Transient Analysis" has no vector "v(out)", it holds: time, v(sig), v(inv), v(dist), v(xdut.vgn)}

# several plots in one file
foreach {number name} {1 mixed_bin.raw 2 mixed_asc.raw} {
    test raw-3.$number "transient and AC plots in $name" -body {
        lmap plot [raw::read [case $name]] {
            list [dict get $plot plotname] [dict get $plot flags] \
                [llength [raw::scale $plot]]
        }
    } -result {{{Transient Analysis} real 34} {{AC Analysis} complex 16}}

    test raw-3.[expr {$number + 2}] "AC plot of $name matches the RC pole" -match near -body {
        set plot [raw::find [raw::read [case $name]] ac*]
        set corner [expr {1.0 / (2 * acos(-1.0) * 1e3 * 100e-9)}]
        set largest 0.0
        foreach frequency [raw::scale $plot] value [raw::vector $plot b] {
            set x [expr {[lindex $frequency 0] / $corner}]
            lassign $value real imaginary
            set error [expr {hypot($real - 1.0 / (1 + $x * $x),
                                   $imaginary + $x / (1 + $x * $x))}]
            set largest [expr {max($largest, $error)}]
        }
        set largest
    } -result {0 +- 1e-6}
}

test raw-3.5 {AC frequency vector is complex with zero imaginary part} -match near -body {
    set plot [lindex [raw::read [case mixed_bin.raw]] 1]
    lindex [raw::scale $plot] 0
} -result {1e3 0 +- 1e-9}

test raw-3.6 {unknown plot name lists the plots held} -body {
    raw::find [raw::read [case mixed_bin.raw]] noise*
} -returnCodes error -match glob \
    -result {raw file "*mixed_bin.raw": no plot named "noise\*", it holds: Transient Analysis, AC Analysis}

# broken files
test raw-4.1 {missing file} -body {
    raw::read [case no_such.raw]
} -returnCodes error -match glob -result {raw file "*no_such.raw": no such file}

test raw-4.2 {empty file} -body {
    raw::read [case empty.raw]
} -returnCodes error -match glob -result {raw file "*empty.raw": file is empty}

test raw-4.3 {truncated binary data} -body {
    raw::read [case trunc_bin.raw]
} -returnCodes error -match glob \
    -result {raw file "*trunc_bin.raw": plot 1 binary data is truncated (34 points of 3 variables need 816 bytes, 716 present)}

test raw-4.4 {truncated ASCII data} -body {
    raw::read [case trunc_asc.raw]
} -returnCodes error -match regexp \
    -result {^raw file ".*trunc_asc\.raw": plot 1 ASCII data ends after [0-9]+ of 34 points$}

test raw-4.5 {garbled variable count} -body {
    raw::read [case garbled_bin.raw]
} -returnCodes error -match glob \
    -result {raw file "*garbled_bin.raw": plot 1 header has a bad variable count "three"}

test raw-4.6 {header without a title line} -body {
    raw::read [case notitle_asc.raw]
} -returnCodes error -match glob \
    -result {raw file "*notitle_asc.raw": plot 1 header does not start with a Title: line*}

test raw-4.7 {non-numeric ASCII value} -body {
    raw::read [case badvalue_asc.raw]
} -returnCodes error -match glob \
    -result {raw file "*badvalue_asc.raw": plot 1 point 5 has a non-numeric value "-1.#IND00e+00" for v(a)}

test raw-4.8 {ASCII point count below the data} -body {
    raw::read [case count_asc.raw]
} -returnCodes error -match glob \
    -result {raw file "*count_asc.raw": plot 1 ASCII data holds more than the 33 points its header declares}

test raw-4.9 {binary point count below the data} -body {
    raw::read [case count_bin.raw]
} -returnCodes error -match glob \
    -result {raw file "*count_bin.raw": plot 1 is followed by 24 bytes that are not a plot header*}

test raw-4.10 {a directory is not a raw file} -body {
    raw::read [case ""]
} -returnCodes error -match glob -result {raw file "*meas": not a regular file}

cleanupTests
