* model comparison: the front end's 10 kHz conversion at 4 nA, 100 nA and 4 uA
.param idc=4n

* supply, reference and load
vsupply vsrc 0 dc {vdd}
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
save v(out)

* 4n
alterparam idc = 4e-9
reset
op
tran 2u 4m 0 2u
write transistors_4n.raw v(out)
destroy all

* 100n
alterparam idc = 100e-9
reset
op
tran 2u 4m 0 2u
write transistors_100n.raw v(out)
destroy all

* 4u
alterparam idc = 4e-6
reset
op
tran 2u 4m 0 2u
write transistors_4u.raw v(out)
destroy all
.endc
.end
