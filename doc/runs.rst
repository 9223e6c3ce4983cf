Longer runs
===========

These runs are outside CI, simulated by ``signoff sim`` on the kit's
corner models. Each section says which circuit it ran on. Two circuit
versions appear: the trim tail of offset_servo with four N1 fingers and
all leaves as schematics (the first runs after the law moved to pd), and
the present circuit, with three fingers, run either on the schematics or
with the drawn leaves extracted.
The servo's finger count does not enter the bypass law, the sweep's
window or the operating-point check beyond a few mV of offset.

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
present circuit with every leaf extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Limit
     - Samples outside
   * - pm_servo at 4 nA, 100 nA, 400 nA and 4 uA (deg)
     - 64.7
     - 95.6
     - at least 45
     - 0 of 120
   * - rejection at 4 uA (dB)
     - 12.3
     - 22.0
     - at least 14
     - 1 of 30

The least margin, 64.7 degrees, is sample 22 at 4 nA. Sample 25 reads
12.3 dB at 4 uA (6.7 dB at 20 uA); the next least is 15.9 dB. The same
bench on the schematic (``--schematic``, the first 25 samples) read 16.7
to 20.1 dB, sample 25 17.8 dB; the extracted netlist orders and numbers
its devices otherwise, so a sample of the same seed need not be the same
die. The miss stands in the pending list (rejection_mismatch).

The first run of these benches on the extracted leaves, with the default
gmin, lost sample 23 in both, whose operating point fell back to a
transient one; with the gmin of 1e-13 that the benches now use, sample 23
reads at least 82.4 degrees and 19.1 dB, and every other figure is within
0.01 of that first run.

Earlier runs on the schematic: with four trim fingers, pm_servo at least
52.8 degrees over 120 margins and rejection at 4 uA 16.7 to 20.5 dB on all
30 samples; with three trim fingers, the least of 120 margins 43.6 degrees
(sample 17 at 4 nA).

Start-up over mismatch
----------------------
``make startup_mc`` runs the startup bench at tt over 30 fixed-seed
mismatch samples, on the present circuit with every leaf extracted (the
shot noise held 5 us and 2 us steps, as in CI). The nominal die settles in
11.2 ms. One sample (4) settled at both levels, in 13.1 ms at 4 nA and
8.8 ms at 4 uA; sample 7 settled at 4 nA in 3.1 ms and sample 8 at 4 uA in
17.6 ms, but neither at the other level; the other 27 were still outside
the band at both levels at the end of the 22 ms record. The comparators
move their outputs on about 1 pA into 8.1 pF, so a die that needs a trim
far from the balanced start takes tens of milliseconds or more. The
nominal start-up in CI is 11.2 ms at tt, 6.0 ms at ss_cold and 14.4 ms at
ff_hot. An earlier run on the schematic with four trim fingers settled 2
of 30. This stays open (see the pending list).

Operating point against a transient
-----------------------------------
``make offset_check`` takes the offset bench's operating point at 100 nA
and runs 40 ms of transient from it, at tt on the present circuit with
every leaf extracted. The operating point gives vout - vgn = -0.110 mV,
the first millisecond of the transient -0.121 mV and the last millisecond
-0.124 mV, a drift of 14 uV, so the operating point is a settled state of
both loops. (The first run, on the schematic with four trim fingers, gave
a drift of 3.6 uV.)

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
     - 63.4
     - 1.72
     - 81.1
     - 2.12
     - 0.619
     - 1.14
   * - 10 nA
     - 43
     - 1.64
     - 49.3
     - 1.66
     - 0.752
     - 2.53
   * - 20 nA
     - 24.2
     - 1.5
     - 27.6
     - 1.44
     - 1.06
     - 5.65
   * - 40 nA
     - 12.7
     - 1.42
     - 14.5
     - 1.37
     - 1.64
     - 11.7
   * - 100 nA
     - 5.29
     - 1.58
     - 6.02
     - 1.51
     - 1.79
     - 16.6
   * - 200 nA
     - 2.69
     - 1.72
     - 3.06
     - 1.65
     - 1.25
     - 16.2
   * - 400 nA
     - 1.37
     - 1.9
     - 1.55
     - 1.85
     - 0.753
     - 14.8
   * - 1 uA
     - 0.564
     - 2.16
     - 0.637
     - 2.13
     - 0.353
     - 13
   * - 2 uA
     - 0.291
     - 2.41
     - 0.328
     - 2.44
     - 0.194
     - 12
   * - 4 uA
     - 0.153
     - 2.78
     - 0.173
     - 2.87
     - 0.106
     - 11.5
   * - 10 uA
     - 0.0687
     - 3.7
     - 0.0776
     - 3.92
     - 0.0485
     - 12.2
   * - 20 uA
     - 0.0393
     - 5.01
     - 0.0441
     - 5.34
     - 0.0273
     - 14.3

At tt and ss_cold the carrier holds from 4 nA to 20 uA, with THD below 5%
up to 10 uA and 5.0% and 5.3% at 20 uA. The lowest trough of vout is
114 mV at tt and 226 mV at ss_cold, both at 10 nA, and the highest peak
611 mV at ss_cold and 20 uA. At ff_hot the carrier is lost at 4 nA and THD
is above 5% from 20 nA up, for the reasons in the pending list. The first
try of this run stopped at tt, where the transient's operating point fell
back to a transient one at 4 uA (see the design failures); the sweep now
runs with a gmin of 1e-13. An earlier sweep on the schematic with four
trim fingers read 74.0 mV/nA at 4 nA and tt, and its run at ss_cold and
10 nA failed the same way.

Crossings
---------
``make crossings`` runs each block's shortest bench at the crossings of
``runs/crossings.toml``: the bias_reference and output_buffer block
benches, the input_mirror block run (``mirror_law``), the offset_servo
block bench and the rejection bench. It ran once on the present circuit,
with every leaf extracted. The ss_cold row is the sign-off corner itself.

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
     - 16.2
     - 10.5
     - 0.93
     - 7.42
     - 52.5
     - 90.3
   * - ff_hot_low (ff, 70 C, 1.08 V, bcs)
     - 17.8
     - 14.5
     - 0.59
     - 4.39
     - 57.6
     - 90.4
   * - ff_hot_wcs (ff, 70 C, 1.32 V, wcs)
     - 19.7
     - 16.7
     - 0.60
     - 4.04
     - 60.6
     - 90.4
   * - ss_cold_bcs (ss, 0 C, 1.08 V, bcs)
     - 14.5
     - 8.9
     - 0.93
     - 7.42
     - 52.5
     - 90.3
   * - sf_cold (sf, 0 C, 1.08 V)
     - 16.8
     - 11.5
     - 0.88
     - 6.40
     - 53.7
     - 90.3
   * - sf_hot (sf, 70 C, 1.32 V)
     - 20.9
     - 16.5
     - 0.39
     - 4.86
     - 57.6
     - 90.5
   * - fs_cold (fs, 0 C, 1.08 V)
     - 16.8
     - 11.5
     - 0.90
     - 6.24
     - 52.8
     - 90.1
   * - fs_hot (fs, 70 C, 1.32 V)
     - 20.5
     - 16.6
     - 0.42
     - 4.47
     - 55.3
     - 90.3

Rejection at 4 uA holds 14 dB at every crossing, least at ss with the bcs
capacitor (14.5 dB, review finding L5). The bias reference starts within
0.22 ms and its copy stays within 52 to 61 nA, and the buffer keeps 90
degrees with 120 to 144 kHz of bandwidth everywhere. P0's share at 4 nA
is read through P2, which over-reads P0 at 70 C (see the bypass law
section): at every 70 C crossing the leg stays on, so the 4 nA gain is lost
in every process at the hot end, not only at ff_hot (finding L3, listed in
the pending list with the fast-hot corner).

The offset_servo block bench was run again at the eight crossings on the
present circuit with every leaf extracted, with the shot noise held 5 us
(``signoff sim runs/crossings.toml servo_block`` at each crossing). Each
run now finishes in minutes. At the four 0 C crossings (ss_cold,
ss_cold_bcs, sf_cold, fs_cold) its first operating point fails and falls
back to a transient one, which its post refuses, with gmin at 1e-11 to
1e-15 alike, so those crossings give no servo figure; the front end's own
benches converge at ss_cold in CI, and the offset_servo configuration's run
of this bench, with only the servo extracted, finishes at the three
sign-off corners. At the four 70 C crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_servo 4 nA (deg)
     - pm_servo 4 uA (deg)
     - rejection 4 uA with servo (dB)
     - start-up at 4 nA (ms)
   * - ff_hot_low
     - 180 (loop gain below 1)
     - 96.7
     - 17.5
     - 0.1
   * - ff_hot_wcs
     - 180 (loop gain below 1)
     - 95.1
     - 19.4
     - 0.1
   * - sf_hot
     - 85.2
     - 96.6
     - 21.1
     - 21.2
   * - fs_hot
     - 109
     - 89.7
     - 20.4
     - 8.0

The block bench's start-up is a nominal die from a 100 us supply ramp with
the carrier on (11.5 ms at tt), so at sf, 70 C and 1.32 V a nominal die
takes 21.2 ms against the startup row's 20 ms; this is listed with the
crossings in the pending list. The earlier run (1 us noise hold) took 28 minutes at ss_cold
with the same operating-point failure, and passed signoff's 30-minute limit
at five crossings.

Model against the transistors
-----------------------------
``make model_sweep`` runs the model bench's block runs, then the model and
the transistors (extracted leaves) at every half decade of ambient with a
10% carrier, and the model's 10 s spectrum at 100 nA with a 2% heartbeat at
1.2 Hz. Gains are in mV/nA, and the gap is the model's in dB.
The table ran with the shot noise held 1 us and 1 us steps. ``make plots``
ran the tt column again with the 5 us hold and 2 us steps of CI: the
transistors then read 63.6 mV/nA at 4 nA (gap 0.04 dB), and every other
gap is within 0.02 dB of the table.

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
     - 63.9
     - -0.01
     - -0.09
     - 0.668
     - 0.619
     - 0.65
   * - 12.6 nA
     - 32.8
     - 36.2
     - -0.86
     - -0.11
     - 1.15
     - 0.831
     - 2.84
   * - 40 nA
     - 12.5
     - 12.8
     - -0.21
     - -0.22
     - 1.99
     - 1.66
     - 1.58
   * - 126 nA
     - 4.14
     - 4.22
     - -0.17
     - -0.18
     - 1.65
     - 1.73
     - -0.36
   * - 400 nA
     - 1.35
     - 1.37
     - -0.15
     - -0.17
     - 0.847
     - 0.826
     - 0.21
   * - 1.26 uA
     - 0.452
     - 0.450
     - 0.05
     - 0.05
     - 0.320
     - 0.318
     - 0.04
   * - 4 uA
     - 0.151
     - 0.153
     - -0.12
     - -0.14
     - 0.120
     - 0.117
     - 0.24
   * - 12.6 uA
     - 0.0585
     - 0.0566
     - 0.28
     - 0.10
     - 0.0603
     - 0.0445
     - 2.64

At tt and ss_cold the model stays within 0.9 dB of the transistors over the
whole range. At ff_hot it misses by up to 2.8 dB at 12.6 nA and 12.6 uA,
where the transistors' output is clipped (the fast-hot corner of the
pending list) and the model, which is linear about each level's operating
point apart from N1's exponential, is not. In the spectrum the heartbeat
sidebands 1.2 Hz either side of 10 kHz sit at -40.0 dBc at every corner, as at the
input, so the model passes the pulse unchanged; the second harmonic is
-49.7 dBc at tt (-49.3 at ff_hot) and the third -95.6 dBc (-69.8).
