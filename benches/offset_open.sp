* offset_open: output node less filter gate at 100 nA, without the servo
* The cells are wired here as in front_end, less offset_servo.
.include benches/photodiode.spice

* supply, reference and load
vsupply vsrc 0 dc {vdd}
rsupply vsrc vdd 10
cdecouple vdd 0 100p
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* photocurrent in volts, 1 V per uA
vlight light 0 dc 0.1
xpd pd 0 light photodiode ishot=100n

xbias vdd ibias vbp bias_reference
xmirror vdd 0 pd vgn vout vsh vbp leg leg input_mirror
xfollow 0 vgn vsh level_follower
xfilter vdd 0 vgn vout current_filter
xbuffer vdd 0 vout out out vbp output_buffer
xwpd pd 0 cparasitic c=30f
xwvgn vgn 0 cparasitic c=40f
xwvout vout 0 cparasitic c=15f
xwvsh vsh 0 cparasitic c=10f

.options method=gear reltol=1e-4
.control
op
let vout_vgn = (v(vout) - v(vgn)) * 1000
echo "vout_vgn = $&vout_vgn"
.endc
.end
