* model sweep: the front end's 10 kHz conversion at every half decade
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
alterparam idc = 4e-09
reset
op
tran 2u 4m 0 2u
write sweep_4n.raw v(out)
destroy all

* 12n6
alterparam idc = 1.26491e-08
reset
op
tran 2u 4m 0 2u
write sweep_12n6.raw v(out)
destroy all

* 40n
alterparam idc = 4e-08
reset
op
tran 2u 4m 0 2u
write sweep_40n.raw v(out)
destroy all

* 126n
alterparam idc = 1.26491e-07
reset
op
tran 2u 4m 0 2u
write sweep_126n.raw v(out)
destroy all

* 400n
alterparam idc = 4e-07
reset
op
tran 2u 4m 0 2u
write sweep_400n.raw v(out)
destroy all

* 1u26
alterparam idc = 1.26491e-06
reset
op
tran 2u 4m 0 2u
write sweep_1u26.raw v(out)
destroy all

* 4u
alterparam idc = 4e-06
reset
op
tran 2u 4m 0 2u
write sweep_4u.raw v(out)
destroy all

* 12u6
alterparam idc = 1.26491e-05
reset
op
tran 2u 4m 0 2u
write sweep_12u6.raw v(out)
destroy all
.endc
.end
