# mendrange

mendrange is the photodiode front end of a wrist-worn pulse oximeter, as
transistor-level IP on IHP SG13G2 at 1.2 V. It converts the 10 kHz LED
carrier riding on 4 nA to 4 uA of ambient photocurrent into a voltage for the
ADC, with a gain that rises as the ambient falls. It ports the adaptive
current-to-voltage converter of "Wide-Dynamic-Range and High-Sensitivity
Current-to-Voltage Converters" (section II) from 0.18 um to this kit.

```
 photodiode                                                         vdd
     |                                                               |
    pd ---> input_mirror --P1--> vgn: current_filter                 |
            P0 diode, P2, leg      N1 diode + 22.9 pF, N2, N4, N6    |
            law copies of P0           |        |                    |
            D1, D2 --vsh--> level_follower      |                    |
            D3 <----mid-----+          v        |                    |
            leg drive ----> leg gate   vout <---+ N2 drain           |
                               |    ^                                |
                               |    | offset_servo (trim into vgn)   |
                               v                                     |
                        output_buffer (5T, unity gain) ---> out, 1 pF
 ibias (10 nA) ---> bias_reference ---vbp---> every PMOS bias finger
```

P0 carries the photocurrent, P1 copies 1/13 of it into the filter diode N1,
and P2 copies it into the output node. The filter capacitor holds vgn at the
logarithm of the DC current, so N2 sinks the DC part of P2's current and only
the carrier is left at vout, where it meets N2's drain resistance and about
130 fF. The bypass leg beside P0 takes a share r of the input that grows as
the square of the P0 current, set by a chain of diodes at P0's current
density and two followers, fed by copies of P0. The carrier is shared in the
same ratio, and at tt the N1 current stays between 0.25 nA and 5.5 nA from
4 nA to 4 uA. The servo holds the averaged vout at vgn against the mirrors'
mismatch, and the buffer drives the sampling capacitor.

![function run](doc/function.png)

The plot is the function bench at tt (`make plots`): the output carrier
through 4 nA, 100 nA and 4 uA. After each step up, the fast-charge device N4
overshoots vgn and the output sits low for a while, until N6 and N1 have
pulled vgn back.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| pd | input | photodiode cathode |
| ibias | input | 10 nA reference, drawn out of the pin |
| out | output | buffered output into a 1 pF sampling load |

## Results

All figures come from the schematic netlists (the xschem cells with estimated
wire loads), in `signoff run signoff/mendrange.toml` as CI runs it. None is
from an extracted layout or from the model, neither of which exists yet.
The offset rows are 3 sigma about the mean over 30 fixed-seed mismatch
samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_4n | at least 20 mV/nA | 63.7 | 73.3 | 1.94 | pending (ff_hot) |
| gain_ratio | at least 40 dB | 51.6 | 52.0 | 23.7 | pending (ff_hot) |
| thd_4n | at most 5 % | 1.41 | 1.50 | 2.85 | met |
| thd_4u | at most 5 % | 1.81 | 3.65 | 12.4 | pending (ff_hot) |
| rejection | at least 14 dB | 16.4 | 9.54 | 17.9 | pending (ss_cold) |
| offset | within 40 mV | -18.8 to +26.9 | | | met |
| noise | at most 150 fA/rtHz | 113 | 114 | 449 | pending (ff_hot) |
| supply (tt only) | at most 500 nA | 80.8 | | | met |
| function_typical (tt only) | at least 4 mV | 25.1 | | | met |
| function | at least 4 mV | 25.1 | 28.9 | 0.77 | pending (ff_hot) |
| stability_input | at least 45 deg | 58.0 | 76.9 | 55.4 | met (worse of vsh and leg gate) |
| stability_servo | at least 45 deg | 80.8 | 84.6 | 94.0 | met |
| stability_buffer | at least 45 deg | 89.5 | 89.6 | 91.1 | met |
| stability_leg (own row) | at least 45 deg | 99.7 | 101.6 | 100.8 | met |
| startup | at most 20 ms | 2.9 | 3.2 | 14.8 | met; at ff_hot the 4 nA carrier it settles to is lost (see function) |
| model_agreement | at most 1.5 dB | | | | pending (no model) |
| model_gain_4n | at least 20 mV/nA | | | | pending (no model) |
| offset_open (stretch) | reported | -530 to +557 | | | reported |
| step_down (stretch) | at most 5 ms | 7.3 | 5.3 | 3.5 | missed |
| rejection_20u (stretch) | at least 14 dB | 9.26 | 2.51 | 12.8 | missed |

Every row is met at tt except the two model rows. The fast-hot corner loses
the 4 nA conversion because the PMOS units conduct 0.17 nA at V_SG = 0 at
70 C, and the slow-cold corner loses rejection at 4 uA because the bypass
law runs out of headroom; `signoff/pending` gives each reason. The longer
runs outside CI are in doc/runs.rst: over mismatch the servo keeps at least
71 degrees of margin, but the 4 uA rejection falls below 14 dB on 11 of 30
samples.

## Use

`make run` converts a 10% carrier at 4 nA and 4 uA at the typical corner and
prints the gain and THD (its `gain_4n` and `thd_4n` lines). `make check`
runs what CI runs: the netlists from the xschem schematics, the Tcl
measurement tests and the sign-off.

The project needs `signoff`, the sign-off tool installed on the machine, as
well as ngspice 45, xschem, Tcl 8.6 with tcllib and the IHP SG13G2 kit under
PDK_ROOT. The last line of `signoff run` gives the verdict, and only
SIGNOFF PASS is signed off. Until every row is met, the run ends in SIGNOFF
OPEN and the open items stand in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf cells |
| spice/ | front_end, which wires the cells by hand |
| benches/ | the ngspice benches and the bench photodiode; blocks/ holds block benches |
| tcl/ | the carrier, THD, phase-margin and settling measurements, and the benches' post scripts |
| tests/ | tcltest tests of the measurements, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and longer runs |
