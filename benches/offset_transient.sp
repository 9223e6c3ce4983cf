* offset_transient: the offset bench's operating point against a 40 ms transient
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
save v(xdut.vout) v(xdut.vgn)
op
let vout_vgn_op = (v(xdut.vout) - v(xdut.vgn)) * 1000
echo "vout_vgn_op = $&vout_vgn_op"
set op_value = "$&vout_vgn_op"

* The transient starts from that operating point, so a point that was
* not a settled state of the loops drifts away here.
tran 10u 40m 0 10u
let difference = (v(xdut.vout) - v(xdut.vgn)) * 1000
meas tran vout_vgn_tran avg difference from=39m to=40m
meas tran vout_vgn_early avg difference from=0 to=1m
let drift = vout_vgn_tran - $op_value
echo "drift = $&drift"
.endc
.end
