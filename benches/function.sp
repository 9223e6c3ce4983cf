* function: one record through 4 nA, 100 nA and 4 uA with the carrier on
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

* ambient steps with 10 us edges and a 10% carrier
vlevel level 0 pwl(0 0.004 3m 0.004 3.01m 0.1 7m 0.1 7.01m 4 11m 4)
vcarrier carrier 0 sin(0 0.1 10k)
blight light 0 v = v(level) * (1 + v(carrier))
xpd pd 0 light photodiode ishot=100n

xdut vdd 0 pd ibias out front_end

* 2 us steps, 50 a carrier period
.control
save v(out) v(xdut.vout) v(xdut.vgn) v(level)
op
tran 2u 11m 0 2u
write function.raw v(out) v(xdut.vout) v(xdut.vgn) v(level)
.endc
.end
