* carrier: 10 kHz conversion at 4 nA and 4 uA, 10% and 20% modulation
.include spice/front_end.spice
.include benches/photodiode.spice

.param idc=4n depth=0.1

* supply, reference and load
vsupply vsrc 0 dc {vdd}
rsupply vsrc vdd 10
cdecouple vdd 0 100p
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* photocurrent in volts, 1 V per uA
vlight light 0 dc {idc * 1e6} sin({idc * 1e6} {depth * idc * 1e6} 10k)
xpd pd 0 light photodiode ishot={idc}

xdut vdd 0 pd ibias out front_end

.control
save v(out) v(xdut.vout) v(xdut.vgn)

* 4n at 10%
alterparam idc = 4e-9
alterparam depth = 0.1
reset
op
tran 1u 4m 0 1u
write carrier_4n_10.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all

* 4n at 20%
alterparam idc = 4e-9
alterparam depth = 0.2
reset
op
tran 1u 4m 0 1u
write carrier_4n_20.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all

* 4u at 10%
alterparam idc = 4e-6
alterparam depth = 0.1
reset
op
tran 1u 4m 0 1u
write carrier_4u_10.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all

* 4u at 20%
alterparam idc = 4e-6
alterparam depth = 0.2
reset
op
tran 1u 4m 0 1u
write carrier_4u_20.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all
.endc
.end
