* noise_spectrum: input-referred current noise from 100 Hz to 1 MHz, 4 nA ambient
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

* photocurrent in volts, 1 V per uA; the AC source refers noise to the input
vlight light 0 dc 0.004 ac 1
xpd pd 0 light photodiode ishot=4n

xdut vdd 0 pd ibias out front_end

.control
op
noise v(out) vlight dec 10 100 1meg
setplot noise1
let inoise = inoise_spectrum * 1e-6 * 1e15
write noise_spectrum.raw inoise
.endc
.end
