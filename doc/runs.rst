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
fixed-seed mismatch samples (rows of ``runs/montecarlo.toml``). It ran on
the schematic with four trim fingers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Limit
     - Samples outside
   * - pm_servo at 4 nA, 100 nA, 400 nA and 4 uA (deg)
     - 52.8
     - 94.9
     - at least 45
     - 0 of 120
   * - rejection at 4 uA (dB)
     - 16.7
     - 20.5
     - at least 14
     - 0 of 30

The servo margins were run again on the present circuit (three trim
fingers, schematic, the same 30 seeds): the least of 120 margins is 43.6
degrees, on sample 17 at 4 nA, and the other 119 are at least 45 degrees.
That miss stands in the pending list.

Every sample keeps 14 dB at 4 uA. The review of the new law found 13.5 dB
as the least of 30 samples at ss_cold, where this row is not judged.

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

The offset_servo block bench is the slow one: on the extracted leaves it
took 28 minutes at ss_cold, where its operating point failed and fell
back to a transient one, which its post refuses, so that crossing gives
no servo figure. A rerun with a gmin of 1e-14, the fix of the function
bench, passed signoff's 30-minute limit without finishing.
At ff 70 C with 1.08 V and with the wcs passives the servo's loop gain at
4 nA stays below 1 (printed as 180 degrees) and its margin at 4 uA is 96.7
and 95.1 degrees, with the averaged output 17 mV below vgn at 4 nA. At the
other five crossings (ss_cold_bcs, sf and fs at both temperatures) the
bench passed the 30-minute limit without finishing, so the servo block has
no figure there. The offset_servo configuration's own run of this bench,
with only the servo extracted, finishes at the three sign-off corners.

Model against the transistors
-----------------------------
``make model_sweep`` runs the model bench's block runs, then the model and
the transistors (extracted leaves) at every half decade of ambient with a
10% carrier, and the model's 10 s spectrum at 100 nA with a 2% heartbeat at
1.2 Hz. Gains are in mV/nA, and the gap is the model's in dB.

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
