* step: tenfold ambient steps down, 4 uA to 400 nA and 40 nA to 4 nA
.include spice/front_end.spice
.include benches/photodiode.spice

.param ihigh=4u

* supply, reference and load
vsupply vsrc 0 dc {vdd}
rsupply vsrc vdd 10
cdecouple vdd 0 100p
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* step down at 1 ms with a 10 us edge, 10% carrier
vlevel level 0 pwl(0 {ihigh * 1e6} 1m {ihigh * 1e6} 1.01m {0.1 * ihigh * 1e6})
vcarrier carrier 0 sin(0 0.1 10k)
blight light 0 v = v(level) * (1 + v(carrier))
xpd pd 0 light photodiode ishot={0.1 * ihigh}

xdut vdd 0 pd ibias out front_end

* 60 ms after the step, so the last period is final
* 2 us steps, 50 a carrier period
.control
save v(out) v(xdut.vout) v(xdut.vgn)

* from 4u
alterparam ihigh = 4e-6
reset
op
tran 2u 61m 0 2u
write step_4u.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all

* from 40n
alterparam ihigh = 4e-8
reset
op
tran 2u 61m 0 2u
write step_40n.raw v(out) v(xdut.vout) v(xdut.vgn)
destroy all
.endc
.end
