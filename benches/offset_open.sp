* offset_open: output node less filter gate at 100 nA, without the servo
* The servo's trim output is tied to vdd, so it still loads vgn and vout but
* injects nothing into vgn.
.include spice/front_end.spice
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

xcore vdd 0 pd ibias out vgn vout vsh vsh leg leg vout vdd out front_end_core
xwires 0 pd vgn vout vsh wire_loads

.control
op
let vout_vgn = (v(vout) - v(vgn)) * 1000
echo "vout_vgn = $&vout_vgn"
.endc
.end
