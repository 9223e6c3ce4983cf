output_buffer block bench

vdd vdd 0 {vdd}
vss vss 0 0
vbuffer vdd vdd_buffer 0

* 10 nA reference with its source impedance
iref ibias 0 10n
rref ibias 0 1g
xbias vdd ibias vbp bias_reference

vin vin 0 dc 0.3 ac 1 pulse(0.15 0.55 5u 10n 10n 20u 50u)
xdut vdd_buffer vss vin out out vbp output_buffer
cload out 0 1p

.control
save out vin vbuffer#branch vdd#branch

* supply current
op
let idd_buffer = i(vbuffer) * 1e9
let idd = -i(vdd) * 1e9
echo "idd_buffer = $&idd_buffer"
echo "idd = $&idd"

* dc transfer, out minus in in mV
* The NMOS pair reaches the top of the window (0.86 V at ss_cold), so the
* sweep runs to 0.9 V
dc vin 0.1 0.9 0.005
let error = (v(out) - v(vin)) * 1000
meas dc dv_150 find error at=0.15
meas dc dv_300 find error at=0.3
meas dc dv_450 find error at=0.45
meas dc dv_550 find error at=0.55
meas dc dv_850 find error at=0.85

* loop gain
* The bench closes the loop at the cell's ports, as front_end does. With
* unity feedback the closed loop is exactly L/(1+L), so L = H/(1-H).
ac dec 20 1 100meg
let closed = v(out) / v(vin)
let loop = closed / (1 - closed)
let loop_mag = abs(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_gain when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_gain
let gbw_khz = unity_gain / 1000
let pm_buffer = 180 + phase_at_unity
let gain_open = loop_mag[0]
let gain_closed = abs(closed[0])
echo "gain_open = $&gain_open"
echo "gain_closed = $&gain_closed"
echo "gbw_khz = $&gbw_khz"
echo "pm_buffer = $&pm_buffer"
write buffer_loop.raw loop

* slew between 30 and 70% of the 0.15 to 0.55 V step, worst edge
tran 20n 45u 0 100n
meas tran rise_start when v(out)=0.27 rise=1
meas tran rise_end when v(out)=0.43 rise=1
meas tran fall_start when v(out)=0.43 fall=1
meas tran fall_end when v(out)=0.27 fall=1
let slew_rise = 0.16 / (rise_end - rise_start) / 1000
let slew_fall = 0.16 / (fall_end - fall_start) / 1000
let slew = min(slew_rise, slew_fall)
echo "slew = $&slew"
.endc

.end
