* startup: supply ramp with the light and the carrier on, 4 nA and 4 uA
.include spice/front_end.spice
.include benches/photodiode.spice

.param idc=4n

* supply ramps in 100 us, from a 10 Ohm source
vsupply vsrc 0 pwl(0 0 100u {vdd})
rsupply vsrc vdd 10
cdecouple vdd 0 100p
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* photocurrent in volts, 1 V per uA, 10% carrier
vlight light 0 dc {idc * 1e6} sin({idc * 1e6} {0.1 * idc * 1e6} 10k)
xpd pd 0 light photodiode ishot={idc}

xdut vdd 0 pd ibias out front_end

* 2 us steps, 50 a carrier period
.control
save v(out) v(xdut.vout) v(xdut.vgn)

* 4n
alterparam idc = 4e-9
reset
op
tran 2u 22m 0 2u
write startup_4n.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all

* 4u
alterparam idc = 4e-6
reset
op
tran 2u 22m 0 2u
write startup_4u.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all
.endc
.end
