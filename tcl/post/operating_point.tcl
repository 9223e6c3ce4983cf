# benches with no measurement of their own: refuse a transient operating point
source [file join [file dirname [info script]] common.tcl]

post::run {}
