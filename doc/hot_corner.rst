The hot corner on sg13_lv
=========================

The drawn front end of the previous release met every row at tt and
ss_cold and lost the 4 nA conversion and the 4 uA THD at ff_hot. Two
things failed there. The bypass leg (78 fingers of pmos 1u/0.5u) leaked
about 13 nA at V_SG = 0 at 70 C, so P0 kept 6% of the 4 nA input. The
filter pair of single nmos 0.3u/0.13u units put vgn, and with it vout, at
50 mV at 4 nA and 0.16 V at 4 uA, so the 20% trough fell into N2's
triode. This note is the change that moves every block to a point that
works at 70 C on sg13_lv devices, as it went to review. Up to "After
the review" every figure is a block run on the schematic (plain ngspice
on the kit's corner models) with the other blocks as stand-ins, as named
with each table; that section gives the changes the review brought and
the whole front end on the schematic.

Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives),
ff_hot (ff, 1.32 V, 70 C, bcs passives), and the crossings sf, fs and ff
at 70 C and 1.08 V, and ss at 0 C with bcs passives.

What changes
------------
.. list-table::
   :header-rows: 1
   :widths: 18 38 44

   * - Block
     - Before
     - After
   * - input_mirror: mirror
     - P0 13 fingers of 1u/0.5u, P1 one finger (A1 = 1/13), P2 13
       fingers (A2 = 1)
     - one unit U = pmos 0.3u/2u throughout. P0 one unit, P1 twelve units
       in series (A1 = 1/12), P2 twenty units in parallel (A2 = 20)
   * - input_mirror: leg
     - 78 fingers of 1u/0.5u, r near 74 at 4 uA
     - 30 units of U (r_max = 30), so its floor at V_SG = 0 is 30 x 22.5 pA
       = 0.68 nA at ff, 70 C
   * - input_mirror: law
     - two diodes at P0's density, follower, one diode, 0.5 nA follower
     - the same alternation, every device of unit U: D1 and D2 (8 units
       each at 1/8 of P0's density), the level_follower (2 units on
       10 nA), D3 (8 units in series at P0's density), and the leg drive
       F2 (52 units in series on 0.5 nA). The NMOS turnaround is four
       minimum units in series per side
   * - current_filter
     - N1 one nmos 0.3u/0.13u unit, N2 13 such units, 8 x 8 um at vout
     - N1 a 40-stack of nmos 0.15u/0.13u units on one gate, N2 four
       single 0.15u/0.13u units, three 30 x 30 um cap_cmim at vout (about
       4 pF in all), N4 and N6 40-stacks; C stays 23 units (31 pF)
   * - offset_servo
     - trim tail three N1 units on vgn, comparators on pA
     - trim tail a 4-stack of the filter unit on vgn (about 10 times the N1
       current), steering pair without degeneration; comparators and
       their bias redone for ff_hot (see "Servo")
   * - output_buffer
     - PMOS input pair
     - NMOS input pair, each side two 8u/2u devices in series, tail of
       stacked minimum units, 4u/1u PMOS mirror load

Bypass leg and law
------------------
A PMOS leg whose gate can rise no higher than vdd carries at least its
unit's V_SG = 0 current times its unit count. At P0's density at 4 uA
the count is r_max times P0's, so P0's share at 4 nA is at least
1 - r_max N_P0 I_0 / 4 nA. One P0 unit of 0.3u/2u (I_0 = 22.5 pA at ff,
70 C) and r_max = 30 give 0.83. That holds only with the leg gate within
a few mV of vdd at 4 nA. The law asks for a gate above vdd there, so the
leg drive F2 starves, and its 0.5 nA load pulls legdrive to vdd in
triode. F2 is 52 units long so that its V_SG exceeds D3's drop at the
low end.

The leg's V_SG is V(D1) + V(D2) + V(D3) - V(F) - V(F2). Every term is the
same unit, so the threshold cancels, and D3 at P0's density cancels P0's
moderate inversion at 4 uA. The law reads copies of P0 at pd, never vgn,
so the servo's trim does not enter it.

Input_mirror block run (input_mirror, level_follower, bias_reference, a
40-stack filter diode with 23 cap_cmim units on vgn, vout held at vgn by
a bench source):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf / fs / ff, 70 C, 1.08 V
   * - P0's share at 4 nA
     - 0.966
     - 0.974
     - 0.831
     - 0.937 / 0.991 / 0.832
   * - leg V_SG at 4 nA (mV)
     - 87
     - 174
     - 11.5
     - 20 / 60 / 11
   * - N1 current at 4 nA (nA)
     - 0.320
     - 0.323
     - 0.277
     - 0.312 / 0.330 / 0.277
   * - N1 current at 4 uA (nA)
     - 8.95
     - 10.49
     - 8.10
     - 9.09 / 9.18 / 8.56
   * - lowest chain node at 4 uA (V)
     - 0.38
     - 0.12
     - 0.67
     -
   * - P0's carrier share over its DC share, 4 nA
     - 1.07 / 0.97
     - 1.09 / 0.97
     - 0.72 / 0.83
     -
   * - pd capacitance at 4 nA, photodiode included (pF)
     - 0.59
     - 0.59
     - 0.60
     -
   * - rejection at 4 uA (dB)
     - 23.7
     - 23.3 (21.6 with bcs)
     - 24.1
     -
   * - law loop at the leg gate, 400 nA and 4 uA (deg)
     - 102, 103
     - 103, 103
     - 102, 103
     -
   * - law and followers' supply at 4 nA (nA)
     - 19.2
     - 18.9
     - 15.6
     -
   * - input-referred noise at 10 kHz, 4 nA (fA/rtHz)
     - 81
     - not run
     - 80
     -

P0 carries 3.9, 25.6, 109 and 326 nA at 4 nA, 100 nA, 4 uA and 20 uA at
tt. Rejection at 4 uA holds because P0 and P1 run in moderate inversion
at 109 nA, whose I/gm exceeds N1's n U_T; on N1's gm alone the 0 C bcs
case would read about 14.8 dB. At ff_hot the pinned leg takes more than
its DC share of the carrier, so P0's depth at 4 nA falls to 0.72, which
costs gain only.

Known limits of this block: at ss_cold the chain loses its law near
5 uA to 13 uA (the NT sink drops below 0.1 V) and collapses at 20 uA, so
the 20 uA stretch row is not claimed there. The operating point of the
cell fails at some levels at tt and ss_cold in this block run (gmin and
source stepping), which the front end's own simulator options must cure.

Filter pair
-----------
N1 is a stack of forty 0.15u/0.13u units, which lifts vgn by about
n U_T ln 40 against a single unit: 0.20 V at 4 nA at ff_hot, where a
single unit sat at 50 mV. N2 is single 0.15u/0.13u units on the same
gate. A single unit sinks 44 to 51 times the stack current at ff_hot, 52
to 57 at tt and 61 to 64 at ss_cold over 0.27 to 18 nA, so the ratio
moves by 1.4 over the corners. The 0.3u unit moved by 3.2 (33 to 104),
because its DIBL differs more from the stack's. Four N2 units against
A2/A1 = 240 leave the servo a nominal travel of +0.26 of the N1 current at
ff_hot down to -0.05 at ss_cold. N4 and N6 are 40-stacks, because a
single unit leaks 157 pA at V_GS = 0 at 70 C against the 0.28 nA N1
current; the stacks leak 1.3 pA and 0.07 pA.

At vout the resistance at 4 nA is N2's (P2's Early voltage is tens of
volts), so about 4 pF sets the 4 nA gain near 55 mV/nA and the 20% swing
near 50 mV.

Current_filter block run (P0 one unit driven by an ideal current with
0.5 pF at pd, P1 and P2 as above, the servo an ideal transconductor
holding the averaged vout at vgn). The table is the first cut, with one
N2 unit, A2 = 5 and 0.94 pF at vout; the variant with A2 = 20, four N2
units and 4.05 pF reads 52.3 to 63.0 mV/nA at 4 nA, THD of at most 2.1%
and rejection of at least 21.5 dB, with the same window:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain 4 nA (mV/nA)
     - ratio (dB)
     - THD 4 nA, 4 uA at 20% (%)
     - worst rejection (dB)
     - vgn 4 nA, 4 uA (V)
     - trough 4 nA, crest 4 uA (V)
   * - tt
     - 60.9
     - 46.9
     - 1.26, 1.73
     - 22.8
     - 0.33, 0.47
     - 0.28, 0.70
   * - ss_cold
     - 56.5
     - 45.6
     - 1.16, 1.32
     - 23.2
     - 0.44, 0.57
     - 0.40, 0.81
   * - ff_hot
     - 64.8
     - 48.2
     - 1.14, 2.12
     - 22.5
     - 0.20, 0.36
     - 0.15, 0.57
   * - ss 0 C bcs
     - 67.9
     - 47.2
     - 1.18, 1.54
     - 21.5
     - 0.44, 0.57
     - 0.39, 0.81

The worst place in the window is ff_hot at 100 nA, where the 20% trough
is 0.145 V with 2 mV over N2's knee (THD 1.9%). The top of the window is
0.81 V at 4 uA and 0.84 V at 20 uA at ss_cold, because N2's effective
Early voltage at V_DS = 0.57 V is near 1.2 V. The filter corner at 4 nA
is 49 to 66 Hz.

Mismatch (30 samples of the kit's mismatch models, operating point and
AC): with four N2 units the servo must sink up to 3.4 times the N1
current at tt and 6.5 times at ss_cold and 4 nA at 3 sigma, and source up
to 0.8 times. With a single N2 unit the sink need was 9.8 and 20 times,
which is why N2 is four units. The worst ff_hot sample at 4 nA sits at
vgn = 0.165 V. Rejection held on every sample (22.1 dB worst at 4 uA).

Servo
-----
The trim tail is a 4-stack of the filter unit gated by vgn, which tracks
the 40-stack N1 across corners (8.4 to 10.6 times its current), so the
stage can sink about 11 and source about 10 times the N1 current. Its
transconductance is 130 to 170 N1 currents per volt between the
comparator outputs, about seven times the old stage's, so the
comparators' gm over C_s must fall by that factor to keep the crossing
below the filter corner. The old comparators had a gain near 1 at
ff_hot, because their 0.15u/4u loads at about 8 pA carried their own
leakage and the bias diode sat below its leakage floor. The servo's
loop figures came after the review and are under "After the review".

Output buffer
-------------
An NMOS pair reaches the bottom of the window at ff_hot because long wide
lv NMOS is nearly a depletion device there, and its top reaches 0.9 V at
ss_cold with 130 mV left on the diode-side input device. Each side is two
8u/2u devices in series on one gate, which halves the input offset at
ff_hot (out minus in 9 to 18 mV against 22 to 36 mV for a single pair).
Output_buffer block run (bias_reference on 10 nA, 1 pF load):

.. list-table::
   :header-rows: 1

   * - Corner
     - window (V)
     - supply (nA)
     - out minus in (mV)
     - phase margin (deg)
     - least GBW (kHz)
     - THD, largest sine (%)
   * - tt
     - 0.20 to 0.78
     - 59.2
     - 2.8 to 8.0
     - 89
     - 113
     - 0.31
   * - ss_cold
     - 0.30 to 0.86
     - 54.4
     - -1.9 to 5.0
     - 89
     - 125
     - 0.31
   * - ff_hot
     - 0.12 to 0.65
     - 67.2
     - 8.8 to 17.7
     - 90
     - 119
     - 0.22

Budgets at the worst corner
---------------------------
.. list-table::
   :header-rows: 1

   * - Quantity
     - Worst case
     - Where
   * - P0's share at 4 nA (at least 0.8)
     - 0.83
     - ff_hot and ff 70 C 1.08 V
   * - N1 current at 4 uA against the rejection ceiling
     - 10.5 nA, 21.6 dB with bcs passives
     - ss 0 C
   * - vout trough at 20% over N2's knee
     - 0.145 V, 2 mV
     - ff_hot, 100 nA
   * - vout crest at 20% against the buffer's range
     - 0.81 V against 0.90 V
     - ss_cold, 4 uA
   * - servo travel, nominal and 3 sigma
     - +0.26 and -6.5 times the N1 current, against about plus and minus 10
     - ff_hot 4 nA, ss_cold 4 nA
   * - supply at 4 nA (at most 500 nA)
     - about 20 law, 60 buffer, 64 P2, 10 reference, servo, so near 180 nA
     - tt

After the review
----------------
The review's findings are rows K1 to K7 of the design review. The cells
changed as follows before they were drawn:

- P1 became fifteen units in series (A1 = 1/15), because with twelve the
  N1 current at 4 uA read 10.5 nA at ss_cold, above the 9 nA that the
  input_mirror's own row allows. N2 became five units, so A2/A1 = 300
  against about 285 N2 currents per N1 current at tt.
- N4 and N6 became 10-stacks. Their leakage at ff, 70 C stays below 5% of
  the 4 nA N1 current, and the operating point of the 40-stacks was harder
  to find.
- The buffer's load mirror became 16u/1u, which lowers its V_SG by about
  45 mV and takes the top of the window to 0.90 V at ss_cold (K1).
- The level_follower keeps its 20 nA load (B, 40 fingers), with F four
  units, so the law sees the same density as in the block run and the
  follower's own row still holds.
- The servo keeps its structure. Its trim tail is a 13-stack of the filter
  unit (about three N1 currents), its comparator loads are four 0.15u/10u
  units in series (a single 0.15u/4u unit carried its own leakage at ff,
  70 C, and the comparators had a gain near 1 there), its comparator tails
  are 20-stacks, which halve their gm and put the servo's crossing at 14
  to 18 Hz at tt and ss_cold, and the averager's roof is 8 fingers wide.

The servo was then given a 6-stack trim tail (about six N1 currents of
range) and twice the C_s (twelve units per comparator), which keeps the
crossing where it was. ``make hot_corner`` runs the front end's benches
on this candidate's schematic with the front end's own simulator options:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_4n (mV/nA)
     - 75.3
     - 70.9
     - 54.5
   * - ratio_db (dB)
     - 48.6
     - 47.7
     - 46.5
   * - thd_4n, thd_4u (%)
     - 1.56, 1.88
     - 1.43, 1.34
     - 1.17, 3.07
   * - worst rejection (dB)
     - 25.7
     - operating point lost
     - 25.7
   * - noise at 10 kHz (fA/rtHz)
     - 84.5
     - 87.2
     - 83.6
   * - pm_servo, least of four levels (deg)
     - 59.2
     - 67.2
     - 47.9
   * - pm_input, pm_buffer (deg)
     - 101, 90.8
     - 101, 90.7
     - 101, 96.4
   * - supply at 4 nA (nA)
     - 176
     - 174
     - 166
   * - model agreement (dB)
     - 0.05
     - block run failed
     - 1.0
   * - startup (ms)
     - not settled in 22
     - not settled in 22
     - not settled in 22

Over 30 mismatch samples at tt the offset is -14.4 to +19.5 mV, a
sigma of 8.0 mV, so about 24 mV at 3 sigma against 40 mV. The function
bench and the step bench at tt and ss_cold stop with "timestep too small"
in the photodiode's junction at the ambient steps, so the candidate has
no function figure. The step at ff_hot read 13.6 ms on the step bench's
earlier 15 ms record, and the candidate was not run on the present 60 ms
record. Runs with a
1e13 ohm shunt on every node found every operating point, but they are no
guide to the servo: the shunt's 0.1 pA per node is of the order of the
comparators' branch currents, and with it the same offset samples read
-85 to +85 mV at 3 sigma.
