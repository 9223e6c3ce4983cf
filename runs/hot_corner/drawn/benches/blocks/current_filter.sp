current_filter block bench

vdd vdd 0 dc {vdd}
vss vss 0 0

* P1 side: the N1 current at the 4 nA level, about 0.26 nA
* The shunt stands for P1's output resistance. It is 100 GOhm, because
* 1 GOhm would take more than the whole N1 current at this level.
iin vdd vgn dc 0.26n ac 1
rin vgn 0 100g

* P2 side: vout held at vgn, as the servo holds it at DC
* N2 sinks about 300 times the N1 current here, which no fixed feed
* matches at every corner.
evout vout 0 vgn 0 1

xdut vdd vss vgn vout current_filter

.control
save vgn vout evout#branch
op
let vgn_mv = v(vgn) * 1000
let vout_mv = v(vout) * 1000
let sink_ratio = -evout#branch / 0.26n
echo "vgn_mv = $&vgn_mv"
echo "vout_mv = $&vout_mv"
echo "sink_ratio = $&sink_ratio"

* corner and 10 kHz rejection on vgn
ac dec 50 0.1 1meg
let mag = abs(v(vgn))
let flat = mag[0]
let half = flat / sqrt(2)
meas ac corner_hz when mag = $&half fall = 1
meas ac z_10k find mag at = 10k
let rejection = flat / z_10k
echo "rejection_10k = $&rejection"
.endc

.end
