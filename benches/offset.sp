* offset: output node less filter gate at 100 nA, servo active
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

xdut vdd 0 pd ibias out front_end

.control
op
let vout_vgn = (v(xdut.vout) - v(xdut.vgn)) * 1000
echo "vout_vgn = $&vout_vgn"
.endc
.end
