* supply: mean supply current less the photocurrent, 4 nA ambient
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

* photocurrent in volts, 1 V per uA, with the carrier on
vlight light 0 dc 0.004 sin(0.004 0.0004 10k)
xpd pd 0 light photodiode ishot=4n

xdut vdd 0 pd ibias out front_end

* dark current of the bench photodiode, as a voltage
bdark darkref 0 v = 10e-12 * pow(2, (temper - 27) / 10)

.control
save i(vsupply) v(darkref)
op
tran 1u 3m 0 1u
meas tran isupply avg i(vsupply) from=2m to=3m
* photocurrent and dark current leave through the photodiode, not the IP
meas tran idark avg v(darkref) from=2m to=3m
let idd = (-isupply - 4e-9 - idark) * 1e9
echo "idd = $&idd"
.endc
.end
