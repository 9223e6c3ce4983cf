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
xmirror_a vdd_a 0 pd_a vgn_a voutm_a vsh_a mid_a vbp_a leg_a leg_a input_mirror
vp2 voutm_a vout_a dc 0
xfollow_a vdd_a 0 vbp_a vsh_a mid_a level_follower
xfilter_a vdd_a 0 vgn_a vout_a current_filter
xservo vdd_a 0 sense vgn_a vgn_a vbp_a offset_servo

* copy b
xbias_b vdd_b ibias_b vbp_b bias_reference
xmirror_b vdd_b 0 pd_b vgn_b vout_b vsh_b mid_b vbp_b leg_b leg_b input_mirror
xfollow_b vdd_b 0 vbp_b vsh_b mid_b level_follower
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

.control
save v(vout_a) v(vgn_a) v(pd_a) v(vout_b) v(vgn_b) v(pd_b) v(sense) vsupply_a#branch vsupply_b#branch vp2#branch

* deliberate mismatch at 100 nA
alterparam idc = 1e-7
reset
op
let ip2 = vp2#branch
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
let ip2 = vp2#branch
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

* loop gain at 4 nA and 4 uA
alterparam lbreak = 1e12
alterparam cinject = 1

alterparam idc = 4e-9
reset
op
ac dec 40 0.01 100k
let loop = -v(vout_a) / v(sense)
write servo_loop_4n.raw loop
destroy all

alterparam idc = 4e-6
reset
op
ac dec 40 0.01 100k
let loop = -v(vout_a) / v(sense)
write servo_loop_4u.raw loop
destroy all

alterparam lbreak = 1n
alterparam cinject = 1e-18

* carrier at 10%, the last 20 periods, with and without the servo; the
* record opens before the 6 ms window, as no step need fall on 6 ms
alterparam depth = 0.1

alterparam idc = 4e-9
reset
op
tran 1u 8m 5.9m 1u
write servo_carrier_4n.raw v(vout_a) v(vout_b) v(vgn_a) v(vgn_b) v(pd_a) v(pd_b)
destroy all

alterparam idc = 4e-6
reset
op
tran 1u 8m 5.9m 1u
write servo_carrier_4u.raw v(vout_a) v(vout_b) v(vgn_a) v(vgn_b) v(pd_a) v(pd_b)
destroy all

* start-up from a 100 us supply ramp at 4 nA with the carrier on
alterparam idc = 4e-9
alterparam vstart = 0
reset
op
tran 1u 40m 0 2u
write servo_startup.raw v(vout_a) v(vgn_a)
.endc
.end
