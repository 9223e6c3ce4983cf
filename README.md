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
            P0 diode, P2, leg      N1 diode + 31.0 pF, N2, N4, N6    |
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
160 fF (157 fF at tt in the model bench's block run, extracted leaves). The bypass leg beside P0 takes a share r of the input that grows as
the square of the P0 current, set by a chain of diodes at P0's current
density and two followers, fed by copies of P0. The carrier is shared in the
same ratio, and at tt the N1 current stays between 0.25 nA and 5.5 nA from
4 nA to 4 uA (`make mirror_law`, extracted leaves). The servo holds the averaged vout at vgn against the mirrors'
mismatch, and the buffer drives the sampling capacitor.

![function run](doc/function.png)

The plot is the function bench at tt on the extracted leaves (`make plots`): the output carrier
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

The figures come from `signoff run signoff/mendrange.toml` as CI runs it.
Every bench simulates the extracted netlists of the six drawn leaves, wired
by the hand-written core in spice/ with its estimated wire loads between
cells. The drawn top is checked apart (`signoff/front_end.toml`), and its
function row runs on the extracted top. The model rows come from the
real-number model in model/, whose tables the model bench takes from block
runs of the same extracted leaves. The offset row is 3 sigma about the mean over 30
fixed-seed mismatch samples at each corner, and offset_open the same at tt. The figures are those of the CI run in a
clean clone with an empty HOME, where `.ci/run` took 15 min 24 s on 8
cores, nearly all of it in `make check`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_4n | at least 20 mV/nA | 63.7 | 81.4 | 0.62 | pending (ff_hot) |
| gain_ratio | at least 40 dB | 52.4 | 53.4 | 14.4 | pending (ff_hot) |
| thd_4n | at most 5 % | 1.67 | 2.08 | 1.10 | met |
| thd_4u | at most 5 % | 2.51 | 2.49 | 11.4 | pending (ff_hot) |
| rejection | at least 14 dB | 21.4 | 18.7 | 20.6 | met |
| offset | within 40 mV | -21.6 to +21.5 | -28.6 to +25.8 | -101.1 to +88.3 | fails at ss_cold and ff_hot (pending) |
| noise | at most 150 fA/rtHz | 101 | 100 | 1174 | pending (ff_hot) |
| supply (tt only) | at most 500 nA | 86.3 | | | met |
| function_typical (tt only) | at least 4 mV | 25.5 |  |  | met |
| function | at least 4 mV | 25.5 | 32.4 | 0.25 | pending (ff_hot) |
| function_drawn (extracted top) | at least 4 mV | 26.4 | 33.9 | 0.25 | pending (ff_hot) |
| stability_input (4 levels) | at least 45 deg | 105 | 105 | 106 | met |
| stability_servo (4 levels) | at least 45 deg | 65.5 | 76.2 | 94.0 | met |
| stability_buffer (4 levels) | at least 45 deg | 89.3 | 89.1 | 91.1 | met |
| stability_leg (own row) | at least 45 deg | 105 | 105 | 106 | met |
| startup | at most 20 ms | 12.4 | 7.6 | 14.6 | met on the bench's start (below); slow over mismatch (pending) |
| model_agreement | at most 1.5 dB | 0.17 | 0.19 | 0.66 | met |
| model_gain_4n (model) | at least 20 mV/nA | 63.9 | 80.8 | 0.67 | pending (ff_hot) |
| model_gain_4n_typical (own row, model) | at least 20 mV/nA | 63.9 | | | met |
| model_record (stretch) | 0 failed checks | 1 | 1 | 5 | missed |
| offset_open (stretch) | reported | -450 to +316 | | | reported |
| step_down (stretch) | at most 5 ms | 23.7 | 28.3 | 7.7 | missed |
| rejection_20u (stretch) | at least 14 dB | 16.5 | 12.9 | 17.6 | missed at ss_cold |

The stability rows print every loop at 4 nA, 100 nA, 400 nA and 4 uA, and
the table gives the worst of the four. The startup figures hold for the
startup bench's own start, where the supply ramps in 100 us and the ideal
10 nA reference draws before the supply rises. Started otherwise, a nominal
die at tt and 4 nA takes 22.6 ms with every node at 0 V and 25.9 ms with a
10 ms supply ramp ("Longer runs", start-up from other starts). The offset row fails at ss_cold
and ff_hot. CI's 30 samples at ss_cold happen to meet it, but 60 samples
on the schematic read -199 to +225 mV there at 3 sigma (the design
failures, offset servo out of range, and "Longer runs"). The
fast-hot corner loses the 4 nA conversion because the bypass
leg's 78 fingers carry about 13 nA at V_SG = 0 at 70 C (the design
failures, the fast-hot corner), and THD at 4 uA
because vgn there leaves N2 too little drain voltage. Over the 30
mismatch samples at tt on the extracted leaves (`make servo_mc`, `make
startup_mc`), the servo keeps at least 57.4 degrees and rejection at 4 uA
reads 14.8 dB or more, but only 2 of 30 start within 20 ms, which stands
in signoff/pending too. The design failures record three attempts at the fast-hot
corner (a PMOS filter pair, an hv leg with a four-diode law, an hv filter
pair), none of which closed it, and "Longer runs" records the runs outside CI (law, mismatch, start-up over mismatch,
ambient sweep, crossings) with the circuit each ran on. Each drawn leaf also passes
its own configuration in signoff/ with DRC, LVS and one row on its block
bench. `make temperature` shows the failure reaching inside the corners:
the 4 nA gain is 16.0 mV/nA at tt and 70 C and 3.3 mV/nA at ff and 50 C.

A redesign for the fast-hot corner on sg13_lv devices is written up in
doc/hot_corner.rst with its review: a single 0.3u/2u P0 unit with a
30-unit leg whose drive pins the leg gate to vdd at the low end, a
40-stack filter diode against five single N2 units, an NMOS-input buffer
and a retuned servo. Its cells are in runs/hot_corner, and on the
schematic (`make hot_corner`) it reads 75.3, 70.9 and 54.5 mV/nA at 4 nA
and 1.2 to 3.1% THD at tt, ss_cold and ff_hot. It is not the front end
yet: its start-up, its transients at ambient steps and some operating
points at ss_cold fail, and its servo is drawn only at an earlier step
(the `hot_corner` row of signoff/pending).

## Use

`make run` converts a 10% carrier at 4 nA and 4 uA at the typical corner and
prints the gain and THD (its `gain_4n` and `thd_4n` lines). `make check`
runs what CI runs: the netlists from the xschem schematics, the layouts from
the Magic scripts, the Tcl measurement tests, and `signoff run` on every
configuration in signoff/. The longer runs are `make mirror_law`, `make
servo_mc`, `make startup_mc`, `make sweep`, `make crossings`, `make
offset_check`, `make model_sweep` (the model against the transistors at
every half decade, and the model's long spectrum), `make temperature` (the
carrier at tt and ff from 0 to 70 C at 1.2 and 1.32 V), `make
operating_points` (the plain deck's operating point at tt, ss and ff from
0 to 70 C) and `make hot_corner` (the fast-hot candidate on the schematic).

Every bench runs with one set of simulator options, set once in
signoff/simulator.toml: `method=gear` with ngspice's default tolerances,
and no bench has a gmin, nodeset or initial condition of its own. A deck
of your own can include spice/front_end.spice from any folder, because
the top includes its core by a path relative to itself.

The project needs `signoff`, the sign-off tool installed on the machine, as
well as ngspice 45, xschem, Magic, netgen, KLayout, Verilator 5 with a C++ compiler, Tcl 8.6 with tcllib and
the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. Until every row is met, the
front end's run ends in SIGNOFF OPEN and the open items stand in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf cells |
| spice/ | front_end_core, which wires the cells by hand, front_end with the estimated wire loads, and the drawn top's netlist |
| layout/ | one Magic Tcl script per leaf and one for the top, with their make rules |
| benches/ | the ngspice benches and the bench photodiode; blocks/ holds block benches |
| model/ | the real-number SystemVerilog model and its Verilator benches |
| tcl/ | the carrier, THD, phase-margin and settling measurements, the benches' post scripts, and the model benches |
| tests/ | tcltest tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the front end's configuration, one per drawn cell, the simulator options they share, the locked limits and the pending list |
| runs/ | configurations of the longer runs (mismatch, crossings, operating points), and the fast-hot candidate's cells with its drawn leaves in runs/hot_corner |
| doc/ | datasheet, design review, the bypass law note, the hot-corner change note, design failures and longer runs |
