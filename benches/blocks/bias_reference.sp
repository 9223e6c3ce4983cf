bias_reference block bench

vdd vdd 0 dc {vdd} ac 0 pwl(0 0 10u {vdd})
iref ibias 0 dc 10n ac 0 pwl(0 0 10u 10n)
rref ibias 0 1g
xbias vdd ibias vbp bias_reference

* copy as large as the buffer tail
* Its drain sits low because that draws the most gate leakage through the filter.
xcopy drain vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=100
vdrain drain 0 0.3

.control
save vdd vbp ibias xbias.vbp_raw vdrain#branch

* operating point
op
let icopy = i(vdrain) * 1e9
let vsg = (v(vdd) - v(vbp)) * 1000
let filter_drop = (v(xbias.vbp_raw) - v(vbp)) * 1000
echo "icopy = $&icopy"
echo "vsg = $&vsg"
echo "filter_drop = $&filter_drop"
let final = i(vdrain)
set final = "$&final"

* reference current to vbp, 10 kHz against DC
alter iref ac = 1
ac dec 20 10 1meg
let reference_gain = abs(v(vbp))
meas ac reference_low find reference_gain at=10
meas ac reference_10k find reference_gain at=10k
let reference_db = 20 * log10(reference_10k / reference_low)
echo "reference_db = $&reference_db"

* supply to the mirror gate-source voltage at 10 kHz
alter iref ac = 0
alter vdd ac = 1
ac dec 20 10 1meg
let supply_gain = abs(v(vdd) - v(vbp))
meas ac supply_10k find supply_gain at=10k
let supply_db = 20 * log10(supply_10k)
echo "supply_db = $&supply_db"

* start-up, copy within 5% after the supply and reference ramp
tran 1u 1m 0 1u
let outside = abs(i(vdrain) / $final - 1) gt 0.05
meas tran startup when outside=0.5 fall=last
let startup_us = startup * 1e6
echo "startup_us = $&startup_us"
.endc

.end
