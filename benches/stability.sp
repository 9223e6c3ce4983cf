* stability: loop gains of the bypass law, the servo and the buffer
* front_end_core is opened for AC at its loop ports: vsh (the law loop,
* Middlebrook's voltage and current injection), the leg gate (the leg's
* local loop through the coupling capacitors), the servo's sense input and
* the buffer's inverting input (voltage injection into a gate).
.include spice/front_end.spice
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

xcore vdd 0 pd ibias out vgn vout vshdrive vshload legdrive leggate vservo vgn vn
+ front_end_core
xwires 0 pd vgn vout vshdrive wire_loads

* loop openings, closed at DC
vinput vshload vshmid dc 0 ac 0
vsense vshmid vshdrive dc 0
iinput 0 vshmid dc 0 ac 0
vleg leggate legdrive dc 0 ac 0
vservo vservo vout dc 0 ac 0
vbuffer vn out dc 0 ac 0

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

* 100n
alterparam idc = 1e-7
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
write loop_input_100n.raw loop
alter @iinput[acmag] = 0
alter @vleg[acmag] = 1
ac dec 20 10m 1g
let loop = -v(legdrive) / v(leggate)
write loop_leg_100n.raw loop
alter @vleg[acmag] = 0
alter @vservo[acmag] = 1
ac dec 20 10m 1g
let loop = -v(vout) / v(vservo)
write loop_servo_100n.raw loop
alter @vservo[acmag] = 0
alter @vbuffer[acmag] = 1
ac dec 20 10m 1g
let loop = -v(out) / v(vn)
write loop_buffer_100n.raw loop
alter @vbuffer[acmag] = 0
destroy all

* 400n
alterparam idc = 4e-7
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
write loop_input_400n.raw loop
alter @iinput[acmag] = 0
alter @vleg[acmag] = 1
ac dec 20 10m 1g
let loop = -v(legdrive) / v(leggate)
write loop_leg_400n.raw loop
alter @vleg[acmag] = 0
alter @vservo[acmag] = 1
ac dec 20 10m 1g
let loop = -v(vout) / v(vservo)
write loop_servo_400n.raw loop
alter @vservo[acmag] = 0
alter @vbuffer[acmag] = 1
ac dec 20 10m 1g
let loop = -v(out) / v(vn)
write loop_buffer_400n.raw loop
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
