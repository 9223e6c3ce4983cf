* offset_servo block bench: deliberate mismatch, loop gain, carrier and start-up
.include benches/photodiode.spice

.param idc=100n depth=0 vstart={vdd} lbreak=1n cinject=1e-18

* Two copies of the core from their own supplies: copy a with the servo,
* copy b without it, so that one run compares gain, THD and supply current.
* The supplies start at vstart, which the start-up run sets to 0.
vsupply_a vsrc_a 0 dc {vdd} pwl(0 {vstart} 100u {vdd})
rsupply_a vsrc_a vdd_a 10
cdecouple_a vdd_a 0 100p
vsupply_b vsrc_b 0 dc {vdd} pwl(0 {vstart} 100u {vdd})
rsupply_b vsrc_b vdd_b 10
cdecouple_b vdd_b 0 100p

* references
iref_a ibias_a 0 dc 10n pwl(0 {10n * vstart / vdd} 100u 10n)
rref_a ibias_a 0 10g
cref_a ibias_a 0 1p
iref_b ibias_b 0 dc 10n pwl(0 {10n * vstart / vdd} 100u 10n)
rref_b ibias_b 0 10g
cref_b ibias_b 0 1p

* photocurrent in volts, 1 V per uA
vlight light 0 dc {idc * 1e6} sin({idc * 1e6} {depth * idc * 1e6} 10k)
xpd_a pd_a 0 light photodiode ishot={idc}
xpd_b pd_b 0 light photodiode ishot={idc}

* copy a
xbias_a vdd_a ibias_a vbp_a bias_reference
xmirror_a vdd_a 0 pd_a vgn_a vout_a vsh_a vbp_a leg_a leg_a input_mirror
xfollow_a 0 vgn_a vsh_a level_follower
xfilter_a vdd_a 0 vgn_a vout_a current_filter
xservo vdd_a 0 sense vgn_a vbp_a offset_servo

* copy b
xbias_b vdd_b ibias_b vbp_b bias_reference
xmirror_b vdd_b 0 pd_b vgn_b vout_b vsh_b vbp_b leg_b leg_b input_mirror
xfollow_b 0 vgn_b vsh_b level_follower
xfilter_b vdd_b 0 vgn_b vout_b current_filter

* Loop break at the servo input. lbreak is 1 nH and cinject 1 aF except in
* the loop-gain run, where 1 TH keeps the DC path and 1 F injects.
lbreak vout_a sense {lbreak}
cinject sense inject {cinject}
vinject inject 0 dc 0 ac 1

* Mismatch as an extra current into vout, a fraction of I_P2 set by alter.
* The same current goes into copy b, which shows the offset left without
* the servo.
imismatch_a 0 vout_a dc 0
imismatch_b 0 vout_b dc 0

.options method=gear reltol=1e-4
.control
save v(vout_a) v(vgn_a) v(pd_a) v(vout_b) v(vgn_b) v(pd_b) v(sense) vsupply_a#branch vsupply_b#branch @n.xmirror_a.xp2.nsg13_lv_pmos[ids]

* deliberate mismatch at 100 nA
alterparam idc = 1e-7
reset
op
let ip2 = @n.xmirror_a.xp2.nsg13_lv_pmos[ids]
set ip2 = "$&ip2"
let offset_100n = (v(vout_a) - v(vgn_a)) * 1000
echo "offset_100n = $&offset_100n"
set worst = 0
foreach fraction 0.2 -0.2 0.4 -0.4
  let imis = $fraction * $ip2
  alter imismatch_a dc = $&imis
  alter imismatch_b dc = $&imis
  op
  let with_servo = (v(vout_a) - v(vgn_a)) * 1000
  let without_servo = (v(vout_b) - v(vgn_b)) * 1000
  echo "mismatch $fraction of I_P2 at 100 nA: with the servo $&with_servo mV, without $&without_servo mV"
  let larger = max(abs(with_servo), $worst)
  set worst = "$&larger"
end
echo "mismatch_worst_100n = $worst"
alter imismatch_a dc = 0
alter imismatch_b dc = 0
destroy all

* deliberate mismatch at 4 nA
alterparam idc = 4e-9
reset
op
let ip2 = @n.xmirror_a.xp2.nsg13_lv_pmos[ids]
set ip2 = "$&ip2"
let offset_4n = (v(vout_a) - v(vgn_a)) * 1000
echo "offset_4n = $&offset_4n"
set worst = 0
foreach fraction 0.2 -0.2 0.4 -0.4
  let imis = $fraction * $ip2
  alter imismatch_a dc = $&imis
  alter imismatch_b dc = $&imis
  op
  let with_servo = (v(vout_a) - v(vgn_a)) * 1000
  let without_servo = (v(vout_b) - v(vgn_b)) * 1000
  echo "mismatch $fraction of I_P2 at 4 nA: with the servo $&with_servo mV, without $&without_servo mV"
  let larger = max(abs(with_servo), $worst)
  set worst = "$&larger"
end
echo "mismatch_worst_4n = $worst"
alter imismatch_a dc = 0
alter imismatch_b dc = 0
destroy all

* servo supply current at 4 nA
op
let idd_servo = (i(vsupply_b) - i(vsupply_a)) * 1e9
echo "idd_servo_4n = $&idd_servo"
destroy all

* loop gain at 4 nA and 4 uA, both written to servo_loop.raw
alterparam lbreak = 1e12
alterparam cinject = 1
foreach level 4e-9 4e-6
  alterparam idc = $level
  reset
  op
  ac dec 40 0.01 100k
  let loop = -v(vout_a) / v(sense)
  let closed = loop / (1 + loop)
  let magnitude = abs(loop)
  let phase = 180 / pi * cph(loop)
  let dc_gain = magnitude[0]
  let peak = vecmax(magnitude)
  * a loop that stays below 1 is printed as 180 degrees with its peak
  if peak lt 1
    let crossing = 0
    let margin = 180
  else
    meas ac crossing when magnitude=1 fall=1
    meas ac phase_at find phase at=$&crossing
    let margin = 180 + phase_at
  end
  echo "loop at $level A: DC gain $&dc_gain, peak $&peak, crossing $&crossing Hz, margin $&margin degrees"
  if $level = 4e-9
    let loop_4n = loop
    let closed_4n = closed
    echo "pm_servo_4n = $&margin"
    echo "fc_servo_4n = $&crossing"
    write servo_loop.raw loop_4n closed_4n
  else
    let loop_4u = loop
    let closed_4u = closed
    echo "pm_servo_4u = $&margin"
    echo "fc_servo_4u = $&crossing"
    set appendwrite
    write servo_loop.raw loop_4u closed_4u
    unset appendwrite
  end
  destroy all
end
alterparam lbreak = 1n
alterparam cinject = 1e-18

* carrier at 10%: gain, THD and rejection over 20 periods, with and without the servo
alterparam depth = 0.1
foreach level 4e-9 4e-6
  alterparam idc = $level
  reset
  op
  tran 1u 8m 6m 1u
  linearize v(vout_a) v(vout_b) v(vgn_a) v(vgn_b) v(pd_a) v(pd_b)
  let w = 2 * pi * 10k
  let a1 = 2 * sqrt(mean(v(vout_a) * cos(w * time)) ^ 2 + mean(v(vout_a) * sin(w * time)) ^ 2)
  let b1 = 2 * sqrt(mean(v(vout_b) * cos(w * time)) ^ 2 + mean(v(vout_b) * sin(w * time)) ^ 2)
  let ha = 0
  let hb = 0
  let k = 2
  while k le 10
    let ha = ha + 4 * (mean(v(vout_a) * cos(k * w * time)) ^ 2 + mean(v(vout_a) * sin(k * w * time)) ^ 2)
    let hb = hb + 4 * (mean(v(vout_b) * cos(k * w * time)) ^ 2 + mean(v(vout_b) * sin(k * w * time)) ^ 2)
    let k = k + 1
  end
  let gain_servo = a1 / ($level * 0.1) * 1e-6
  let gain_bare = b1 / ($level * 0.1) * 1e-6
  let thd_servo = sqrt(ha) / a1 * 100
  let thd_bare = sqrt(hb) / b1 * 100
  let offset_carrier = mean(v(vout_a) - v(vgn_a)) * 1000
  let pa = sqrt(mean(v(pd_a) * cos(w * time)) ^ 2 + mean(v(pd_a) * sin(w * time)) ^ 2)
  let ga = sqrt(mean(v(vgn_a) * cos(w * time)) ^ 2 + mean(v(vgn_a) * sin(w * time)) ^ 2)
  let pb = sqrt(mean(v(pd_b) * cos(w * time)) ^ 2 + mean(v(pd_b) * sin(w * time)) ^ 2)
  let gb = sqrt(mean(v(vgn_b) * cos(w * time)) ^ 2 + mean(v(vgn_b) * sin(w * time)) ^ 2)
  let rejection_servo = 20 * log10(pa / ga)
  let rejection_bare = 20 * log10(pb / gb)
  if $level = 4e-9
    echo "gain_4n_servo = $&gain_servo"
    echo "gain_4n_bare = $&gain_bare"
    echo "thd_4n_servo = $&thd_servo"
    echo "thd_4n_bare = $&thd_bare"
    echo "offset_carrier_4n = $&offset_carrier"
    echo "rejection_4n_servo = $&rejection_servo"
    echo "rejection_4n_bare = $&rejection_bare"
  else
    echo "gain_4u_servo = $&gain_servo"
    echo "gain_4u_bare = $&gain_bare"
    echo "thd_4u_servo = $&thd_servo"
    echo "thd_4u_bare = $&thd_bare"
    echo "offset_carrier_4u = $&offset_carrier"
    echo "rejection_4u_servo = $&rejection_servo"
    echo "rejection_4u_bare = $&rejection_bare"
  end
  destroy all
end

* start-up from a 100 us supply ramp at 4 nA with the carrier on. The
* error is averaged over each carrier period from a running sum, and the
* settling time is the end of the last period outside 40 mV.
alterparam idc = 4e-9
alterparam vstart = 0
reset
tran 1u 40m 0 2u uic
linearize v(vout_a) v(vgn_a)
let error = v(vout_a) - v(vgn_a)
let running = avg(error) * (vector(length(error)) + 1)
let settle = 0
let first = 0
while first lt 39900
  let last = first + 100
  let period_mean = (running[last] - running[first]) / 100
  if abs(period_mean) gt 0.04
    let settle = last * 1u
  end
  let first = last
end
let settle_ms = settle * 1000
echo "settle_ms_4n = $&settle_ms"
.endc
.end
