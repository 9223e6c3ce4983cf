# stability: phase margins of the bypass law, the servo and the buffer
source [file join [file dirname [info script]] common.tcl]

proc margin {name} {
    set plot [post::plot $name.raw]
    set result [measure::phase_margin [raw::scale $plot] [raw::vector $plot loop]]
    post::figure ${name}_pm [dict get $result pm]
    post::figure ${name}_peak [dict get $result peak]
    post::figure ${name}_crossing_hz [dict get $result crossing]
    return [dict get $result pm]
}

# Each row's figure is printed once per level, so the row holds at each.
# pm_input is the worse of the law loop at vsh and the leg's local loop.
post::run {
    foreach level {4n 100n 400n 4u} {
        foreach {figure loops} {input {input leg} servo servo buffer buffer} {
            set margins {}
            foreach loop $loops {
                lappend margins [margin loop_${loop}_$level]
            }
            post::figure pm_$figure [measure::worst $margins min]
        }
    }
}
