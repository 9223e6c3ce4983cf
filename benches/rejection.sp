* rejection: 10 kHz carrier on the filter gate against the input-mirror gate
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

* photocurrent in volts, 1 V per uA
vlight light 0 dc {idc * 1e6} ac 1
xpd pd 0 light photodiode ishot={idc}

xdut vdd 0 pd ibias out front_end

.control
set worst = 1000

* 4n
alterparam idc = 4e-9
reset
op
ac lin 1 10k 10k
let rej = db(mag(v(pd)) / mag(v(xdut.vgn)))
echo "rej_4n_db = $&rej"
if rej < $worst
  set worst = "$&rej"
end
destroy all

* 40n
alterparam idc = 4e-8
reset
op
ac lin 1 10k 10k
let rej = db(mag(v(pd)) / mag(v(xdut.vgn)))
echo "rej_40n_db = $&rej"
if rej < $worst
  set worst = "$&rej"
end
destroy all

* 400n
alterparam idc = 4e-7
reset
op
ac lin 1 10k 10k
let rej = db(mag(v(pd)) / mag(v(xdut.vgn)))
echo "rej_400n_db = $&rej"
if rej < $worst
  set worst = "$&rej"
end
destroy all

* 4u
alterparam idc = 4e-6
reset
op
ac lin 1 10k 10k
let rej = db(mag(v(pd)) / mag(v(xdut.vgn)))
echo "rej_4u_db = $&rej"
if rej < $worst
  set worst = "$&rej"
end
destroy all

* 20u
alterparam idc = 2e-5
reset
op
ac lin 1 10k 10k
let rej = db(mag(v(pd)) / mag(v(xdut.vgn)))
echo "rej_20u_db = $&rej"
echo "at_20u_db = $&rej"
destroy all
echo "worst_db = $worst"
.endc
.end
