* mendrange front end: the leaf cells wired by hand

* Each loop is brought out as a pair of ports: vsh and the follower gate,
* the leg drive and the leg gate, the servo's sense input, the servo's trim
* output and vgn, the buffer's inverting input and out. front_end ties
* every pair; the stability and offset_open benches open them.
.subckt front_end_core vdd vss pd ibias out vgn vout vsh vsh_follow
+ legdrive leggate servo_sense trim buffer_n
xbias vdd ibias vbp bias_reference
xmirror vdd vss pd vgn vout vsh mid vbp legdrive leggate input_mirror
xfollow vdd vss vbp vsh_follow mid level_follower
xfilter vdd vss vgn vout current_filter
xservo vdd vss servo_sense vgn trim vbp offset_servo
xbuffer vdd vss vout buffer_n out vbp output_buffer
.ends
