* stability: loop gains of the bypass loop, the servo and the buffer
* The cells are wired here as in front_end, with each loop opened for AC
* at a port: vsh (bypass loop, Middlebrook's voltage and current
* injection), the leg gate (the leg's local loop through the coupling
* capacitors), the servo's vout input and the buffer's inverting input
* (voltage injection into a gate).
.include benches/photodiode.spice

.param idc=4n

* supply, reference and load
vsupply vsrc 0 dc {vdd}
rsupply vsrc vdd 10
cdecouple vdd 0 100p
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* photocurrent in volts, 1 V per uA
vlight light 0 dc {idc * 1e6}
xpd pd 0 light photodiode ishot={idc}

xbias vdd ibias vbp bias_reference
xmirror vdd 0 pd vgn vout vshload vbp legdrive leggate input_mirror
xfollow 0 vgn vshdrive level_follower
xfilter vdd 0 vgn vout current_filter
xservo vdd 0 vservo vgn vbp offset_servo
xbuffer vdd 0 vout vn out vbp output_buffer
xwpd pd 0 cparasitic c=30f
xwvgn vgn 0 cparasitic c=40f
xwvout vout 0 cparasitic c=15f
xwvsh vshload 0 cparasitic c=10f

* loop openings, closed at DC
vinput vshload vshmid dc 0 ac 0
vsense vshmid vshdrive dc 0
iinput 0 vshmid dc 0 ac 0
vleg leggate legdrive dc 0 ac 0
vservo vservo vout dc 0 ac 0
vbuffer vn out dc 0 ac 0

.options method=gear reltol=1e-4
.control
save all

* 4n
alterparam idc = 4e-9
reset
op
alter @vinput[acmag] = 1
ac dec 20 10m 1g
let tv = -v(vshmid) / v(vshload)
alter @vinput[acmag] = 0
alter @iinput[acmag] = 1
ac dec 20 10m 1g
let ti = i(vsense) / (-i(vinput))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
write loop_input_4n.raw loop
alter @iinput[acmag] = 0
alter @vleg[acmag] = 1
ac dec 20 10m 1g
let loop = -v(legdrive) / v(leggate)
write loop_leg_4n.raw loop
alter @vleg[acmag] = 0
alter @vservo[acmag] = 1
ac dec 20 10m 1g
let loop = -v(vout) / v(vservo)
write loop_servo_4n.raw loop
alter @vservo[acmag] = 0
alter @vbuffer[acmag] = 1
ac dec 20 10m 1g
let loop = -v(out) / v(vn)
write loop_buffer_4n.raw loop
alter @vbuffer[acmag] = 0
destroy all

* 4u
alterparam idc = 4e-6
reset
op
alter @vinput[acmag] = 1
ac dec 20 10m 1g
let tv = -v(vshmid) / v(vshload)
alter @vinput[acmag] = 0
alter @iinput[acmag] = 1
ac dec 20 10m 1g
let ti = i(vsense) / (-i(vinput))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
write loop_input_4u.raw loop
alter @iinput[acmag] = 0
alter @vleg[acmag] = 1
ac dec 20 10m 1g
let loop = -v(legdrive) / v(leggate)
write loop_leg_4u.raw loop
alter @vleg[acmag] = 0
alter @vservo[acmag] = 1
ac dec 20 10m 1g
let loop = -v(vout) / v(vservo)
write loop_servo_4u.raw loop
alter @vservo[acmag] = 0
alter @vbuffer[acmag] = 1
ac dec 20 10m 1g
let loop = -v(out) / v(vn)
write loop_buffer_4u.raw loop
alter @vbuffer[acmag] = 0
destroy all
.endc
.end
