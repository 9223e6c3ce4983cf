* operating point: the plain deck a user writes, at 4 nA, 100 nA and 4 uA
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

* photocurrent in volts, 1 V per uA, with a 10% carrier
vlight light 0 dc {idc * 1e6} sin({idc * 1e6} {0.1 * idc * 1e6} 10k)
xpd pd 0 light photodiode ishot={idc}

xdut vdd 0 pd ibias out front_end

* No options, nodeset or initial condition of its own: the front end's
* simulator options must find every point.
.control
alterparam idc = 4e-9
reset
op
let vgn_4n = v(xdut.vgn) * 1000
let vout_4n = v(xdut.vout) * 1000
echo "vgn_4n_mv = $&vgn_4n"
echo "vout_4n_mv = $&vout_4n"
destroy all

alterparam idc = 1e-7
reset
op
let vgn_100n = v(xdut.vgn) * 1000
let vout_100n = v(xdut.vout) * 1000
echo "vgn_100n_mv = $&vgn_100n"
echo "vout_100n_mv = $&vout_100n"
destroy all

alterparam idc = 4e-6
reset
op
let vgn_4u = v(xdut.vgn) * 1000
let vout_4u = v(xdut.vout) * 1000
echo "vgn_4u_mv = $&vgn_4u"
echo "vout_4u_mv = $&vout_4u"
destroy all
.endc
.end
