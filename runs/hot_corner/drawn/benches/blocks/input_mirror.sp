* input_mirror block run: bypass law and P0's share from 4 nA to 20 uA
.include benches/photodiode.spice

vsupply vdd 0 dc {vdd}
iref ibias 0 10n
rref ibias 0 10g

.param idc=4n
vlight light 0 dc {idc * 1e6}
xpd pd 0 light photodiode ishot={idc}

xbias vdd ibias vbp bias_reference
xmirror vdd 0 pdm vgnm voutm vsh mid vbp leg leg input_mirror

* port currents, so the bench runs on extracted cells too: pd carries P0
* and the leg, vout carries P2 at twenty times P0, and vgn carries P1 into N1
vpd pdm pd dc 0
vvout voutm vout dc 0
vvgn vgnm vgn dc 0

* vout held at vgn, as the servo holds it
* Without the servo nothing balances P2 against N2, and vout runs to a rail.
evout vout 0 vgn 0 1

xfollow vdd 0 vbp vsh mid level_follower
xfilter vdd 0 vgn vout current_filter

.control

* 4n
alterparam idc = 4e-9
reset
op
let in1 = i(vvgn) * 1e9
let ip0 = i(vvout) / 20
let ileg = i(vpd) - ip0
let r = ileg / ip0
let share = ip0 / (ip0 + ileg)
echo "in1_4n = $&in1"
echo "r_4n = $&r"
echo "share_4n = $&share"
destroy all

* 40n
alterparam idc = 4e-8
reset
op
let in1 = i(vvgn) * 1e9
let ip0 = i(vvout) / 20
let ileg = i(vpd) - ip0
let r = ileg / ip0
let share = ip0 / (ip0 + ileg)
echo "in1_40n = $&in1"
echo "r_40n = $&r"
echo "share_40n = $&share"
destroy all

* 400n
alterparam idc = 4e-7
reset
op
let in1 = i(vvgn) * 1e9
let ip0 = i(vvout) / 20
let ileg = i(vpd) - ip0
let r = ileg / ip0
let share = ip0 / (ip0 + ileg)
echo "in1_400n = $&in1"
echo "r_400n = $&r"
echo "share_400n = $&share"
destroy all

* 4u
alterparam idc = 4e-6
reset
op
let in1 = i(vvgn) * 1e9
let ip0 = i(vvout) / 20
let ileg = i(vpd) - ip0
let r = ileg / ip0
let share = ip0 / (ip0 + ileg)
echo "in1_4u = $&in1"
echo "r_4u = $&r"
echo "share_4u = $&share"
destroy all

* 20u
alterparam idc = 2e-5
reset
op
let in1 = i(vvgn) * 1e9
let ip0 = i(vvout) / 20
let ileg = i(vpd) - ip0
let r = ileg / ip0
let share = ip0 / (ip0 + ileg)
echo "in1_20u = $&in1"
echo "r_20u = $&r"
echo "share_20u = $&share"
destroy all
.endc
.end
