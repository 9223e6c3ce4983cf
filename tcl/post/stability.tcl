# stability: phase margins of the bypass loop, the servo and the buffer
source [file join [file dirname [info script]] common.tcl]

proc margin {name} {
    set plot [post::plot $name.raw]
    set result [measure::phase_margin [raw::scale $plot] [raw::vector $plot loop]]
    post::figure ${name}_pm [dict get $result pm]
    post::figure ${name}_peak [dict get $result peak]
    post::figure ${name}_crossing_hz [dict get $result crossing]
    return [dict get $result pm]
}

post::run {
    foreach loop {input servo buffer} {
        set margins {}
        foreach level {4n 4u} {
            lappend margins [margin loop_${loop}_$level]
        }
        post::figure pm_$loop [measure::worst $margins min]
    }
}
