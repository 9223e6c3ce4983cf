current_filter block bench

vdd vdd 0 dc {vdd}
vss vss 0 0

* P1 side: 4 nA into the N1 diode, with 1 GOhm across it
iin vdd vgn dc 4n ac 1
rin vgn 0 1g

* P2 side: 13 x 4 nA into vout, with its own 1 GOhm
iout vdd vout dc 52n
rout vout 0 1g

xdut vdd vss vgn vout current_filter

.control
save vgn vout
op
let vgn_mv = v(vgn) * 1000
let vout_mv = v(vout) * 1000
echo "vgn_mv = $&vgn_mv"
echo "vout_mv = $&vout_mv"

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
