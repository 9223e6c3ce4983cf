level_follower block bench

vdd vdd 0 dc {vdd}
vss vss 0 0

* vbp from a 10 nA reference
iref ibias 0 10n
rref ibias 0 1g
xbias vdd ibias vbp bias_reference

vin vin 0 dc 0.5
xdut vdd vss vbp vin out level_follower

.control
save vin out vss#branch

* shift and current at the two input levels
op
let shift_500 = (v(out) - v(vin)) * 1000
let current_500 = i(vss) * 1e9
echo "shift_500 = $&shift_500"
echo "current_500 = $&current_500"

alter vin dc = 0.8
op
let shift_800 = (v(out) - v(vin)) * 1000
let current_800 = i(vss) * 1e9
echo "shift_800 = $&shift_800"
echo "current_800 = $&current_800"
.endc

.end
