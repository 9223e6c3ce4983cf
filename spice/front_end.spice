* mendrange front end: the six leaf cells wired by hand
.subckt front_end vdd vss pd ibias out
xbias vdd ibias vbp bias_reference
xmirror vdd vss pd vgn vout vsh vbp leg leg input_mirror
xfollow vss vgn vsh level_follower
xfilter vdd vss vgn vout current_filter
xservo vdd vss vout vgn vbp offset_servo
xbuffer vdd vss vout out out vbp output_buffer

* estimated wire loads of the long nets
xwpd pd vss cparasitic c=30f
xwvgn vgn vss cparasitic c=40f
xwvout vout vss cparasitic c=15f
xwvsh vsh vss cparasitic c=10f
.ends
