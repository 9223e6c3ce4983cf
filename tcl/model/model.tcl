# model: block runs, the real-number model's long record in Verilator, and
# the transistors at 4 nA, 100 nA and 4 uA
source [file join [file dirname [info script]] common.tcl]

model::parameters
set record [model::record front_end_tb]
foreach name {gain_4n gain_100n gain_4u failures} {
    set model($name) [model::printed $record $name "the long record"]
}

model::simulate transistors benches/model/transistors.sp
set gaps {}
foreach {name level} {4n 4e-9 100n 100e-9 4u 4e-6} {
    set transistors($name) [model::carrier_gain transistors_$name.raw $level]
    if {![string is double -strict $model(gain_$name)] || $model(gain_$name) <= 0} {
        model::fail "the long record gave a gain of $model(gain_$name) at $name"
    }
    lappend gaps [expr {abs(20.0 * log10($model(gain_$name) / $transistors($name)))}]
}

foreach name {4n 100n 4u} {
    puts [format "gain_%s = %.6g" $name $model(gain_$name)]
    puts [format "transistors_%s = %.6g" $name $transistors($name)]
}
puts [format "agreement_db = %.6g" [tcl::mathfunc::max {*}$gaps]]
puts "record_failures = $model(failures)"
