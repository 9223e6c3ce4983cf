Longer runs
===========

These runs are outside CI, simulated by ``signoff sim`` on the kit's
corner models. Each section says which circuit it ran on. Three circuit
versions appear: the trim tail of offset_servo with four N1 fingers and
all leaves as schematics (the first runs after the law moved to pd); three
fingers with the filter capacitor of 17 units; and the present circuit,
three fingers with 23 units, run either on the schematics or with the
drawn leaves extracted.
The servo's finger count does not enter the bypass law, the sweep's
window or the operating-point check beyond a few mV of offset, and the
filter capacitor does not enter the operating point at all.
Since the benches lost their own options for the front end's single set
(gear integration, default tolerances), ``make servo_mc``, ``make sweep``,
``make temperature`` and ``make operating_points`` were run again; the
start-up over mismatch, operating point against a transient, crossings
and model sweep below are from the earlier options and were not rerun.

Bypass law at every corner
--------------------------
``make mirror_law`` runs the input_mirror block bench (input_mirror,
level_follower, current_filter and bias_reference, no servo) at each corner,
on the extracted input_mirror, level_follower, current_filter and
bias_reference. It prints the N1 current (P1's current into the filter),
the leg's ratio r and P0's share of the input, both read through P2, which
copies P0.

.. list-table::
   :header-rows: 1

   * - Level
     - I_N1 tt (nA)
     - r tt
     - share tt
     - I_N1 ss_cold (nA)
     - r ss_cold
     - share ss_cold
     - I_N1 ff_hot (nA)
     - r ff_hot
     - share ff_hot
   * - 4 nA
     - 0.25
     - 0.23
     - 0.81
     - 0.29
     - 0.076
     - 0.93
     - 0.19
     - 0.68
     - 0.60
   * - 40 nA
     - 1.02
     - 2.0
     - 0.33
     - 1.24
     - 1.5
     - 0.40
     - 0.42
     - 6.3
     - 0.14
   * - 400 nA
     - 2.49
     - 11.4
     - 0.081
     - 3.15
     - 8.8
     - 0.10
     - 1.73
     - 16.7
     - 0.056
   * - 4 uA
     - 5.46
     - 55
     - 0.018
     - 7.42
     - 41
     - 0.024
     - 4.04
     - 75
     - 0.013
   * - 20 uA
     - 9.75
     - 157
     - 0.0063
     - 15.1
     - 101
     - 0.0098
     - 6.66
     - 230
     - 0.0043

The N1 current grows 22 times from 4 nA to 4 uA at tt and 26 times at
ss_cold. P2 reads about 5% above P0 at tt because of its higher drain
voltage. At ff_hot it reads ten times P0, because P0's V_SD is only its
V_SG of about 3 mV there, so the ff_hot share of 0.60 is P2's, while P0
itself carries 0.06 of the input (the figure that the schematic's device
currents gave).

Servo margin and rejection over mismatch
----------------------------------------
``make servo_mc`` runs the stability and rejection benches at tt over 30
fixed-seed mismatch samples (rows of ``runs/montecarlo.toml``), on the
present circuit, with the filter capacitor of 23 units, and every leaf
extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Limit
     - Samples outside
   * - pm_servo at 4 nA, 100 nA, 400 nA and 4 uA (deg)
     - 57.4
     - 95.9
     - at least 45
     - 0 of 120
   * - rejection at 4 uA (dB)
     - 14.8
     - 24.8
     - at least 14
     - 0 of 30

The least margin, 57.4 degrees, is sample 6 at 4 nA. The least rejection
is sample 25 at 14.8 dB (8.8 dB at 20 uA); the next least is 18.5 dB. In
the first run of this circuit, sample 28's operating point fell back to a
transient one that held vout near ground; the rejection bench now seeds
vout and vgn at 0.2 V, and the table is from the run after that.

With the filter capacitor of 17 units the same run read pm_servo at least
64.7 degrees, and rejection at 4 uA 12.3 dB on sample 25 (6.7 dB at
20 uA) and 15.9 to 22.0 dB on the other 29. Sample 25 ran 121 nA in P0 and
11.9 nA in P1 at 4 uA, against 69 nA and 5.3 nA on the nominal die: the
law's mismatch, mostly that of the minimum-length NMOS turnaround, moves
P1's current, and the carrier on vgn with it (the design failures,
rejection over mismatch). The bench on the schematic (``--schematic``, the
first 25 samples) had read 16.7 to 20.1 dB; the extracted netlist orders
and numbers its devices otherwise, so a sample of the same seed need not
be the same die.

The first run of these benches on the extracted leaves, with the default
gmin, lost sample 23 in both, whose operating point fell back to a
transient one; with the gmin of 1e-13 that the benches now use, sample 23
read at least 82.4 degrees and 19.1 dB.

Earlier runs on the schematic: with four trim fingers, pm_servo at least
52.8 degrees over 120 margins and rejection at 4 uA 16.7 to 20.5 dB on all
30 samples; with three trim fingers, the least of 120 margins 43.6 degrees
(sample 17 at 4 nA).

With the front end's single set of simulator options (gear integration,
default tolerances, no gmin or nodeset of the benches' own) the same run
gives the same figures: pm_servo at least 57.5 degrees (sample 6) over
120 margins and rejection at 4 uA at least 14.8 dB (sample 25), and every
one of the 60 operating points converged. It took 28 min on 3 cores.

Start-up over mismatch
----------------------
``make startup_mc`` runs the startup bench at tt over 30 fixed-seed
mismatch samples, on the present circuit with every leaf extracted (the
shot noise held 5 us and 2 us steps, as in CI). The nominal die settles in
12.4 ms. Two samples settled at both levels: sample 1 in 12.2 ms at 4 nA
and 0.6 ms at 4 uA, and sample 7 in 17.9 ms and 0.8 ms. Sample 21 settled
at 4 nA in 5.6 ms and sample 5 at 4 nA in 21.1 ms, but neither at 4 uA;
the other 26 were still outside the band at both levels at the end of the
22 ms record. The comparators move their outputs on about 1 pA into
8.1 pF, so a die that needs a trim far from the balanced start takes tens
of milliseconds or more. On the startup bench's own start the nominal
start-up is 12.4 ms at tt, 7.7 ms at ss_cold and 14.6 ms at ff_hot
(``signoff sim`` of the startup bench). With the filter capacitor of 17
units the same run settled 1 of 30 (sample 4, in 13.1 ms), and an earlier
run on the schematic with four trim fingers settled 2 of 30. This stays
open (see the pending list).

Start-up from other starts
--------------------------
The startup bench ramps the supply in 100 us from 10 Ohm and starts its
transient at the operating point for zero supply, where the ideal 10 nA
reference already pulls ibias to about -0.46 V. The nominal die at tt and
4 nA was run once more from other starts, on the extracted leaves, with the
startup bench's deck changed only as the table says and its record taken to
32 ms. These were copies of the deck that ``signoff sim`` writes, run by
ngspice with the same start-up file, and they are not kept.

.. list-table::
   :header-rows: 1

   * - Start
     - start-up (ms)
     - vout - vgn at 12 ms (mV)
   * - the bench's own
     - 12.4
     - -41.6
   * - every node at 0 V (``uic``, no operating point)
     - 22.6
     - -64.9
   * - supply ramp of 10 ms
     - 25.9
     - -60.2
   * - ramp of 10 us, reference drawing 10 nA times vdd / 1.2 V
     - 15.5
     - -42.6
   * - the same, with a reference that cannot pull ibias below 0 V
     - 16.0
     - -42.8
   * - that reference with the bench's 100 us ramp
     - 12.3
     - -40.8

vout - vgn is the mean over the carrier period. The output carrier is
within 1 dB of its final amplitude by 0.8 ms from 0 V and by 4.4 ms with
the 10 ms ramp, but vout creeps back to vgn only as the comparators'
2.5 pA tails slew their 8.1 pF. So the startup row is met on the bench's
start, and a slow supply ramp or a start from 0 V takes the nominal die
past 20 ms.

The first four starts were run again in the same way on the extracted
top (the netlist of the function_drawn row). They read 12.4, 22.6, 25.9
and 14.6 ms, with vout - vgn at 12 ms of -41.7, -64.9, -60.5 and
-42.2 mV. So the netlist moves only the start with the vdd-proportional
reference, by 0.9 ms, and that start stays within 20 ms on both.

Step record
-----------
The step bench reads the last carrier period as the final value, so the
record must outlast the servo's tail at 4 nA: vgn is within 2 mV of its
final level 14 ms after the step, but vout overshoots it and comes back
only as the comparators slew (at tt out's period mean reads 202.0 mV
14 ms after the step against 179.6 mV at 60 ms; CI's step bench on the
extracted leaves). Its record is 60 ms after the step. The 40 nA to 4 nA step, run to 80 ms after the step on the
extracted leaves (a copy of the deck made in the same way), settles in
23.8 ms at tt and 28.6 ms at ss_cold, and its output level at 60 ms is
within 0.3 mV of the level at 80 ms. Cut at 15 ms, the bench's earlier
record, the same step reads 10.9 ms at tt and 11.4 ms at ss_cold, because
the last period of that record is still on the tail.

Operating point against a transient
-----------------------------------
``make offset_check`` takes the offset bench's operating point at 100 nA
and runs 40 ms of transient from it, at tt on the present circuit with
every leaf extracted. The operating point gives vout - vgn = -0.110 mV,
the first millisecond of the transient -0.126 mV and the last millisecond
-0.124 mV, a drift of 14 uV, so the operating point is a settled state of
both loops (with the 17 filter units: -0.121 mV in the first millisecond,
the same drift). (The first run, on the schematic with four trim fingers, gave
a drift of 3.6 uV.)

Offset over mismatch at every corner
------------------------------------
``signoff sim signoff/mendrange.toml offset --schematic --corner
tt,ss_cold,ff_hot --samples 60`` runs the offset bench over 60 fixed-seed
samples a corner on the schematic with its wire loads, on the landed
circuit. The table gives 3 sigma about the mean and the samples beyond
40 mV. Every operating point converged. CI's run of the same bench on the
extracted leaves, 30 samples a corner, reads -21.6 to +21.5 mV at tt,
-28.6 to +25.8 mV at ss_cold and -101.1 to +88.3 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Beyond 40 mV
   * - tt
     - -0.2
     - 7.8
     - -23.6 to +23.2
     - 0
   * - ss_cold
     - +13.3
     - 70.7
     - -198.8 to +225.4
     - 4 (+383, +383, +84, -46 mV)
   * - ff_hot
     - -4.6
     - 30.9
     - -97.2 to +87.9
     - 13 (41 to 71 mV either way)

On each of the 17 samples beyond 40 mV one comparator output sits within
10 mV of vdd, so the servo is at the end of its range. The attempts to
widen it are in the design failures (offset servo out of range).

Ambient sweep
-------------
``make sweep`` converts a 20% carrier at twelve levels from 4 nA to 20 uA
at each corner, on the present circuit with every leaf extracted. Gain is
in mV/nA of carrier at out and THD in %, both over the last millisecond of
each 4 ms run; the window at 4 nA, 100 nA and 4 uA is in the datasheet.

.. list-table::
   :header-rows: 1

   * - Level
     - gain tt
     - THD tt
     - gain ss_cold
     - THD ss_cold
     - gain ff_hot
     - THD ff_hot
   * - 4 nA
     - 63.3
     - 1.71
     - 81.1
     - 2.12
     - 0.619
     - 1.14
   * - 10 nA
     - 43
     - 1.62
     - 49.3
     - 1.64
     - 0.759
     - 2.55
   * - 20 nA
     - 24.2
     - 1.47
     - 27.6
     - 1.41
     - 1.04
     - 5.61
   * - 40 nA
     - 12.7
     - 1.37
     - 14.5
     - 1.31
     - 1.65
     - 11.7
   * - 100 nA
     - 5.29
     - 1.51
     - 6.02
     - 1.42
     - 1.79
     - 16.6
   * - 200 nA
     - 2.7
     - 1.63
     - 3.06
     - 1.53
     - 1.25
     - 16.1
   * - 400 nA
     - 1.37
     - 1.79
     - 1.56
     - 1.69
     - 0.754
     - 14.7
   * - 1 uA
     - 0.565
     - 2
     - 0.639
     - 1.9
     - 0.354
     - 12.9
   * - 2 uA
     - 0.292
     - 2.2
     - 0.33
     - 2.14
     - 0.194
     - 11.9
   * - 4 uA
     - 0.154
     - 2.51
     - 0.174
     - 2.49
     - 0.107
     - 11.4
   * - 10 uA
     - 0.0691
     - 3.35
     - 0.0786
     - 3.42
     - 0.0489
     - 12.1
   * - 20 uA
     - 0.0397
     - 4.57
     - 0.0451
     - 4.67
     - 0.0276
     - 14

At tt and ss_cold the carrier holds from 4 nA to 20 uA, with THD below 5%
at every level (4.6% and 4.7% at 20 uA; 5.0% and 5.3% with the filter
capacitor of 17 units). The lowest trough of vout is 114 mV at tt and
226 mV at ss_cold, both at 10 nA, and the highest peak 614 mV at ss_cold
and 20 uA. At ff_hot the carrier is lost at 4 nA and THD
is above 5% from 20 nA up, for the reasons in the pending list. The first
try of this run stopped at tt, where the transient's operating point fell
back to a transient one at 4 uA (see the design failures); the sweep now
runs with a gmin of 1e-13. An earlier sweep on the schematic with four
trim fingers read 74.0 mV/nA at 4 nA and tt, and its run at ss_cold and
10 nA failed the same way.

The sweep was run again with the front end's single set of simulator
options, which drops the gmin of 1e-13 that the sweep had needed. Every
level converged at every corner, in 6 min 17 s on 3 cores, and the
figures above agree within 2%, but for ff_hot at 10 nA and 40 nA (0.70
and 1.56 mV/nA, THD 2.4% and 11.4%), where the output is already lost.

Crossings
---------
``make crossings`` runs each block's shortest bench at the crossings of
``runs/crossings.toml``: the bias_reference and output_buffer block
benches, the input_mirror block run (``mirror_law``), the offset_servo
block bench and the rejection bench, with every leaf extracted. The
rejection columns ran on the present circuit; the other columns, which the
filter capacitor does not enter, ran with the 17 units. The ss_cold row is
the sign-off corner itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - rejection at 4 uA (dB)
     - at 20 uA (dB)
     - P0's share at 4 nA
     - I_N1 at 4 uA (nA)
     - bias copy (nA)
     - pm_buffer (deg)
   * - ss_cold (ss, 0 C, 1.08 V, wcs)
     - 18.7
     - 12.9
     - 0.93
     - 7.42
     - 52.5
     - 90.3
   * - ff_hot_low (ff, 70 C, 1.08 V, bcs)
     - 20.4
     - 17.1
     - 0.59
     - 4.39
     - 57.6
     - 90.4
   * - ff_hot_wcs (ff, 70 C, 1.32 V, wcs)
     - 22.3
     - 19.3
     - 0.60
     - 4.04
     - 60.6
     - 90.4
   * - ss_cold_bcs (ss, 0 C, 1.08 V, bcs)
     - 17.0
     - 11.3
     - 0.93
     - 7.42
     - 52.5
     - 90.3
   * - sf_cold (sf, 0 C, 1.08 V)
     - 19.3
     - 14.0
     - 0.88
     - 6.40
     - 53.7
     - 90.3
   * - sf_hot (sf, 70 C, 1.32 V)
     - 23.5
     - 19.0
     - 0.39
     - 4.86
     - 57.6
     - 90.5
   * - fs_cold (fs, 0 C, 1.08 V)
     - 19.4
     - 14.0
     - 0.90
     - 6.24
     - 52.8
     - 90.1
   * - fs_hot (fs, 70 C, 1.32 V)
     - 23.1
     - 19.2
     - 0.42
     - 4.47
     - 55.3
     - 90.3

Rejection at 4 uA holds 14 dB at every crossing, least at ss with the bcs
capacitor (17.0 dB; 14.5 dB with 17 units, review finding L5). At 20 uA,
a stretch level, it reads 11.3 to 19.3 dB. The bias reference starts within
0.22 ms and its copy stays within 52 to 61 nA, and the buffer keeps 90
degrees with 120 to 144 kHz of bandwidth everywhere. P0's share at 4 nA
is read through P2, which over-reads P0 at 70 C (see the bypass law
section): at every 70 C crossing the leg stays on, so the 4 nA gain is lost
in every process at the hot end, not only at ff_hot (finding L3, listed in
the pending list with the fast-hot corner).

The offset_servo block bench was run again at the eight crossings on the
present circuit with every leaf extracted, with the shot noise held 5 us
and a gmin of 1e-14 (``signoff sim runs/crossings.toml servo_block`` at each
crossing). Each run finishes in minutes. At the four 0 C crossings
(ss_cold, ss_cold_bcs, sf_cold, fs_cold) operating points fail and fall
back to transient ones, which its post refuses (gmin from 1e-11 to 1e-15
gave the same with the 17 units), so those crossings give no servo figure;
the front end's own benches converge at ss_cold in CI, and the
offset_servo configuration's run of this bench, with only the servo
extracted, finishes at the three sign-off corners. With every leaf
extracted, ``make servo_block`` at tt now loses one of its deliberate
mismatch operating points at 4 nA, at every gmin from 1e-11 to 1e-15. At
the four 70 C crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_servo 4 nA (deg)
     - pm_servo 4 uA (deg)
     - rejection 4 uA with servo (dB)
     - start-up at 4 nA (ms)
   * - ff_hot_low
     - 180 (loop gain below 1)
     - 95.9
     - 20.1
     - 0.1
   * - ff_hot_wcs
     - 180 (loop gain below 1)
     - 94.1
     - 22.0
     - 0.1
   * - sf_hot
     - 80.4
     - 96.3
     - 23.7
     - 22.6
   * - fs_hot
     - 109
     - 88.7
     - 22.8
     - 9.3

The block bench's start-up is a nominal die from a 100 us supply ramp with
the carrier on (12.3 ms at tt in the offset_servo configuration), so at
sf, 70 C and 1.32 V a nominal die takes 22.6 ms (21.2 ms with 17 units)
against the startup row's 20 ms; this is listed with the
crossings in the pending list. The earlier run (1 us noise hold) took 28 minutes at ss_cold
with the same operating-point failure, and passed signoff's 30-minute limit
at five crossings.

Model against the transistors
-----------------------------
``make model_sweep`` runs the model bench's block runs, then the model and
the transistors (extracted leaves) at every half decade of ambient with a
10% carrier, and the model's 10 s spectrum at 100 nA with a 2% heartbeat at
1.2 Hz. Gains are in mV/nA, and the gap is the model's in dB.
The table ran on the present circuit with every leaf extracted, with the
5 us hold and 2 us steps of CI. An earlier run with the 1 us hold and the
filter capacitor of 17 units gave every gap within 0.05 dB of it.

.. list-table::
   :header-rows: 1

   * - Level
     - model tt
     - transistors tt
     - gap tt
     - gap ss_cold
     - model ff_hot
     - transistors ff_hot
     - gap ff_hot
   * - 4 nA
     - 63.9
     - 63.6
     - 0.04
     - -0.04
     - 0.668
     - 0.619
     - 0.66
   * - 12.6 nA
     - 32.8
     - 36.2
     - -0.85
     - -0.09
     - 1.15
     - 0.828
     - 2.87
   * - 40 nA
     - 12.5
     - 12.8
     - -0.19
     - -0.20
     - 1.99
     - 1.66
     - 1.59
   * - 126 nA
     - 4.15
     - 4.22
     - -0.16
     - -0.17
     - 1.66
     - 1.72
     - -0.35
   * - 400 nA
     - 1.35
     - 1.37
     - -0.14
     - -0.15
     - 0.848
     - 0.825
     - 0.23
   * - 1.26 uA
     - 0.453
     - 0.45
     - 0.06
     - 0.06
     - 0.321
     - 0.319
     - 0.05
   * - 4 uA
     - 0.152
     - 0.153
     - -0.10
     - -0.12
     - 0.121
     - 0.117
     - 0.26
   * - 12.6 uA
     - 0.059
     - 0.057
     - 0.30
     - 0.12
     - 0.0607
     - 0.0447
     - 2.65

At tt and ss_cold the model stays within 0.9 dB of the transistors over the
whole range. At ff_hot it misses by up to 2.9 dB at 12.6 nA and 12.6 uA,
where the transistors' output is clipped (the fast-hot corner of the
pending list) and the model, which is linear about each level's operating
point apart from N1's exponential, is not. In the spectrum the heartbeat
sidebands 1.2 Hz either side of 10 kHz sit at -40.0 dBc at every corner, as at the
input, so the model passes the pulse unchanged; the second harmonic is
-49.7 dBc at tt (-49.4 at ff_hot) and the third -95.6 dBc (-69.9).

Carrier between the corners
---------------------------
``make temperature`` runs the carrier bench at tt (typical passives) and
at ff with the bcs passives, at 0, 27, 50 and 70 C, each at 1.2 and
1.32 V, on the present circuit with every leaf extracted and the front
end's simulator options. The run took 4 min 12 s on 8 cores. A point
holds when every figure meets its row.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - vdd (V)
     - gain_4n (mV/nA)
     - ratio_db (dB)
     - thd_4n (%)
     - thd_4u (%)
     - Holds
   * - tt
     - 0
     - 1.2
     - 77.8
     - 53.9
     - 2.08
     - 2.7
     - yes
   * - tt
     - 0
     - 1.32
     - 78.9
     - 54.1
     - 2.19
     - 2.8
     - yes
   * - tt
     - 27
     - 1.2
     - 63.7
     - 52.4
     - 1.67
     - 2.51
     - yes
   * - tt
     - 27
     - 1.32
     - 62.5
     - 52.2
     - 1.67
     - 2.6
     - yes
   * - tt
     - 50
     - 1.2
     - 42.4
     - 49.0
     - 1.16
     - 2.47
     - yes
   * - tt
     - 50
     - 1.32
     - 42.2
     - 49.0
     - 1.16
     - 2.55
     - yes
   * - tt
     - 70
     - 1.2
     - 16.0
     - 40.7
     - 1.88
     - 2.92
     - no
   * - tt
     - 70
     - 1.32
     - 15.8
     - 40.6
     - 1.88
     - 3.03
     - no
   * - ff (bcs passives)
     - 0
     - 1.2
     - 64.2
     - 52.9
     - 1.61
     - 3.22
     - yes
   * - ff (bcs passives)
     - 0
     - 1.32
     - 62.8
     - 52.7
     - 1.46
     - 3.34
     - yes
   * - ff (bcs passives)
     - 27
     - 1.2
     - 28.0
     - 46.0
     - 4.04
     - 3.83
     - yes
   * - ff (bcs passives)
     - 27
     - 1.32
     - 27.6
     - 45.9
     - 4.02
     - 3.98
     - yes
   * - ff (bcs passives)
     - 50
     - 1.2
     - 3.29
     - 27.9
     - 3.22
     - 6.68
     - no
   * - ff (bcs passives)
     - 50
     - 1.32
     - 3.24
     - 27.7
     - 3.16
     - 6.92
     - no
   * - ff (bcs passives)
     - 70
     - 1.2
     - 0.628
     - 14.5
     - 1.12
     - 11.1
     - no
   * - ff (bcs passives)
     - 70
     - 1.32
     - 0.618
     - 14.4
     - 1.1
     - 11.4
     - no

The range is not closed. At tt the 4 nA gain falls from 77.8 mV/nA at 0 C
to 16.0 mV/nA at 70 C, and at ff it is lost from 50 C on (3.3 mV/nA),
while thd_4u passes 5% there. Both are the fast-hot failure of the
pending list: the leg's leakage at 70 C takes the 4 nA input, and vgn at
4 uA sinks toward N2's knee. Between 1.2 and 1.32 V the 4 nA gain moves
by 2.3% at most and THD by 0.3 points at most. An earlier run of the same target with the benches' former
options (reltol 1e-4) read the same to three digits but at two points
(tt, 0 C, 1.2 V: 78.8 mV/nA; ff, 50 C, 1.2 V: 2.85 mV/nA).

Operating point of the plain deck
---------------------------------
``make operating_points`` runs benches/operating_point.sp, a plain deck
with a 10% sine photocurrent and no nodeset or options of its own, at tt,
ss_cold and ff_hot (each with its own supply and passives) at 0, 27, 50
and 70 C, on the present circuit with every leaf extracted and the front
end's simulator options (``method=gear``, ngspice's default tolerances,
set once in signoff/simulator.toml). Each run takes the operating point
at 4 nA, 100 nA and 4 uA, and its post refuses a run in which any of them
fell back to a transient operating point. All 36 operating points
converged; 3 of the 12 runs reached theirs by source stepping after gmin
stepping failed. At 4 nA vout sits within 0.2 mV of vgn at ss_cold and at
tt up to 27 C, and 0.7 mV and 3.2 mV below it at tt and 50 and 70 C. At
ff it sits 0.6, 3.8, 12.9 and 17.1 mV below it from 0 to 70 C, where the
leg takes the input (the fast-hot failure).

The hot-corner candidate
------------------------
The candidate of the change note "The hot corner on sg13_lv" is kept in
runs/hot_corner as hand-written subcircuits of the five cells that change
(input_mirror, level_follower, current_filter, offset_servo and
output_buffer); bias_reference stays. It is not the landed front end.

Block runs before any cell changed (plain ngspice decks on the kit's
corner models, with the other blocks as stand-ins, as the change note
names them) gave the note's tables: P0's share at 4 nA of 0.83 to 0.99
over tt, ss_cold, ff_hot and sf, fs and ff at 70 C and 1.08 V with the
leg's V_SG at 11 to 174 mV; the filter window at 4 nA, 100 nA, 4 uA and
20 uA at seven corners (trough 0.145 V at ff_hot and 100 nA, crest 0.81 V
at ss_cold and 4 uA); THD at 20% on vout alone at most 2.5%; the N1
current of 0.28 to 0.32 nA at 4 nA and 8.1 to 10.5 nA at 4 uA (A1 =
1/12); and the buffer's window, margin and THD at six corners.

``make hot_corner`` runs the front end's benches on the candidate's
schematic at tt, ss_cold and ff_hot, with the front end's simulator
options, and the offset bench over 30 samples at tt. Its figures are the
table under "After the review" in the change note: the carrier, noise,
supply, stability and offset rows hold at the three corners where they
were measured, rejection holds at tt and ff_hot, and the run fails where
the candidate is not finished (the rejection bench's operating point at
ss_cold, the start-up bench unsettled at 22 ms, the function and step
benches stopped at the ambient steps at tt and ss_cold, the model's
block run at ss_cold). The make target exits non-zero for those runs,
after about 7 min on 6 cores.

Five of the candidate's leaves were drawn, the servo at the step before
its 6-stack tail and twelve C_s units: runs/hot_corner/drawn holds their
schematics, layout scripts and block benches and the top's script (with
today's servo) as they were checked, to be moved into xschem/, layout/ and
benches/blocks/ once the servo follows. Each was run through its own
configuration of signoff/ with the drawn cell in place of today's:

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC, LVS
     - Own row, extracted (tt / ss_cold / ff_hot)
     - Area (um2)
   * - current_filter
     - clean, match (67 devices)
     - corner_4n 36.6 / 39.1 / 35.9 Hz; SIGNOFF PASS
     - 28,538
   * - input_mirror
     - clean, match (102 devices)
     - in1_4u 7.20 / none / 6.62 nA; the operating point at ss_cold is
       lost at every level but 4 nA
     - 8,759
   * - output_buffer
     - clean, match
     - pm_buffer 86.0 / 86.1 / 86.3 deg; SIGNOFF PASS
     - 1,506
   * - level_follower
     - clean, match
     - current_500 21.5 / 20.9 / 22.8 nA; SIGNOFF PASS
     - 731
   * - offset_servo (13-stack trim tail, six C_s units per comparator)
     - clean, match (104 devices)
     - pm_servo_4n none / 63.7 read by hand / 49.1 deg; the block
       bench's operating point at tt is lost, and its start-up at
       ss_cold stops at the first step
     - 14,540
   * - front_end (top)
     - clean, match (274 devices)
     - function_drawn not measured: with today's servo the function
       bench stops with "timestep too small" at the step to 100 nA
     - 68,044
