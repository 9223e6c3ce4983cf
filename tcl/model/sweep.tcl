# model_sweep: gain against ambient at every half decade from the model and
# the transistors, and the model's long spectrum at 100 nA
source [file join [file dirname [info script]] common.tcl]

model::parameters
set record [model::record front_end_sweep_tb]
model::simulate sweep benches/model/sweep.sp

set names {4n 12n6 40n 126n 400n 1u26 4u 12u6}
set index 0
foreach line [split $record \n] {
    if {[regexp {^sweep (\S+) gain_mv_per_na (\S+)$} $line - level gain]} {
        set name [lindex $names $index]
        set transistors [model::carrier_gain sweep_$name.raw $level]
        puts [format "model_%s = %.6g" $name $gain]
        puts [format "transistors_%s = %.6g" $name $transistors]
        puts [format "gap_%s_db = %.4g" $name [expr {20.0 * log10($gain / $transistors)}]]
        incr index
    } elseif {[regexp {^spectrum (\S+) out_dbc (\S+) in_dbc (\S+)$} $line - frequency out in]} {
        set tag [string map {. p} [format %.1f $frequency]]
        puts [format "spectrum_%s_dbc = %.4g" $tag $out]
        puts [format "input_%s_dbc = %.4g" $tag $in]
    }
}
if {$index != [llength $names]} {
    model::fail "the sweep record gave $index of [llength $names] levels"
}
