Datasheet
=========

The front end converts the photodiode current at pd into a voltage at out
with a gain that falls as the ambient rises, so the 10 kHz carrier stays
near 20 to 90 mV at out from 4 nA to 4 uA of ambient. The bypass leg beside
the input diode takes a share of the input that grows as the square of the
diode's current, and the filter gate holds the logarithm of what is left,
which sets the gain. The fast-hot corner is not closed yet.

Ports and operating conditions
------------------------------
.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - pd
     - input
     - photodiode cathode (0.5 pF photodiode in the benches)
   * - ibias
     - input
     - 10 nA reference, drawn out of the pin
   * - out
     - output
     - buffered output into a 1 pF sampling load

The front end is specified from 0 to 70 C, for 4 nA to 4 uA of ambient
photocurrent with a 10 kHz carrier of up to 20% modulation, and it draws
86 nA at 4 nA and tt besides the photocurrent (the supply row in CI's
``signoff run``, extracted leaves).

Results
-------
The figures are from ``signoff run signoff/mendrange.toml`` in CI, on the
extracted leaves, and the function_drawn row from ``signoff run
signoff/front_end.toml`` on the extracted top. The model rows come from the
model bench, whose model takes its tables from block runs of the same
extracted leaves. The table is the README's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - gain_4n
     - at least 20 mV/nA
     - 63.7
     - 81.4
     - 0.62
     - pending (ff_hot)
   * - gain_ratio
     - at least 40 dB
     - 52.4
     - 53.4
     - 14.4
     - pending (ff_hot)
   * - thd_4n
     - at most 5 %
     - 1.67
     - 2.08
     - 1.10
     - met
   * - thd_4u
     - at most 5 %
     - 2.51
     - 2.49
     - 11.4
     - pending (ff_hot)
   * - rejection
     - at least 14 dB
     - 21.4
     - 18.7
     - 20.6
     - met
   * - offset
     - within 40 mV
     - -21.6 to +21.5
     - -28.6 to +25.8
     - -101.1 to +88.3
     - fails at ss_cold and ff_hot (pending)
   * - noise
     - at most 150 fA/rtHz
     - 101
     - 100
     - 1174
     - pending (ff_hot)
   * - supply (tt only)
     - at most 500 nA
     - 86.3
     -
     -
     - met
   * - function_typical (tt only)
     - at least 4 mV
     - 25.5
     -
     -
     - met
   * - function
     - at least 4 mV
     - 25.5
     - 32.4
     - 0.25
     - pending (ff_hot)
   * - function_drawn (extracted top)
     - at least 4 mV
     - 26.4
     - 33.9
     - 0.25
     - pending (ff_hot)
   * - stability_input (4 levels)
     - at least 45 deg
     - 105
     - 105
     - 106
     - met
   * - stability_servo (4 levels)
     - at least 45 deg
     - 65.5
     - 76.2
     - 94.0
     - met
   * - stability_buffer (4 levels)
     - at least 45 deg
     - 89.3
     - 89.1
     - 91.1
     - met
   * - stability_leg (own row)
     - at least 45 deg
     - 105
     - 105
     - 106
     - met
   * - startup
     - at most 20 ms
     - 12.4
     - 7.6
     - 14.6
     - met on the bench's start (below); slow over mismatch (pending)
   * - model_agreement
     - at most 1.5 dB
     - 0.17
     - 0.19
     - 0.66
     - met
   * - model_gain_4n (model)
     - at least 20 mV/nA
     - 63.9
     - 80.8
     - 0.67
     - pending (ff_hot)
   * - model_gain_4n_typical (own row, model)
     - at least 20 mV/nA
     - 63.9
     -
     -
     - met
   * - model_record (stretch)
     - 0 failed checks
     - 1
     - 1
     - 5
     - missed
   * - offset_open (stretch)
     - reported
     - -450 to +316
     -
     -
     - reported
   * - step_down (stretch)
     - at most 5 ms
     - 23.7
     - 28.3
     - 7.7
     - missed
   * - rejection_20u (stretch)
     - at least 14 dB
     - 16.5
     - 12.9
     - 17.6
     - missed at ss_cold

The offset row is judged over 30 fixed-seed mismatch samples at each
corner, and it fails at ss_cold and ff_hot. CI's samples at ss_cold happen
to meet it, but over 60 samples on the schematic the offset reads -199 to
+225 mV at 3 sigma at ss_cold and -97 to +88 mV at ff_hot, because the
servo's trim tail cannot cover the mismatch of the single N1 unit at 0 C
and its comparators lose their gain at 70 C (see the design failures).

Over the 30 fixed-seed mismatch samples at tt, on the extracted leaves
(``make servo_mc`` and ``make startup_mc``, outside CI), the servo keeps
at least 57.4 degrees on every sample, rejection at 4 uA reads 14.8 to
24.8 dB, and 2 of 30 samples start within 20 ms. The start-up stands
open.

The startup figures hold for the startup bench's own start, where the
supply ramps in 100 us and the ideal 10 nA reference draws before the
supply rises. Started otherwise, a nominal die at tt and 4 nA takes
22.6 ms with every node at 0 V and 25.9 ms with a 10 ms supply ramp (see
the longer runs).

Operating window
----------------
The ambient sweep (``make sweep``, extracted leaves) gives vgn's mean and
the extremes of vout at 20% modulation over the last millisecond of each
run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - vgn (mV)
     - vout trough (mV)
     - vout peak (mV)
   * - tt
     - 4 nA
     - 180
     - 127
     - 233
   * - tt
     - 100 nA
     - 241
     - 131
     - 349
   * - tt
     - 4 uA
     - 286
     - 158
     - 412
   * - ss_cold
     - 4 nA
     - 309
     - 241
     - 376
   * - ss_cold
     - 100 nA
     - 363
     - 238
     - 486
   * - ss_cold
     - 4 uA
     - 403
     - 261
     - 546
   * - ff_hot
     - 4 nA
     - 52
     - 34
     - 35
   * - ff_hot
     - 100 nA
     - 99
     - 54
     - 137
   * - ff_hot
     - 4 uA
     - 159
     - 72
     - 250

At ff_hot the window is closed: vgn at 4 nA sits at 52 mV and the carrier
at vout is lost, and at 4 uA the trough of 72 mV leaves N2 in triode. At
tt the lowest trough over the whole sweep is 114 mV at 10 nA. At ss_cold
the peak reaches 546 mV at 4 uA and 614 mV at 20 uA, inside the buffer's
input range, which reaches 0.74 V at 1.08 V and 0 C.

Curves
------
The plots are regenerated by ``make plots`` from the benches on the
extracted leaves.

.. image:: function.png

The function bench at tt: the output through 4 nA, 100 nA and 4 uA with a
10% carrier. After each step up, N4 overshoots vgn and the output sits low
until N6 and N1 have pulled vgn back.

.. image:: rejection.png

The rejection bench at every corner: the carrier on vgn below the carrier
on the mirror gate, from 4 nA to 20 uA. The row holds it at 14 dB up to
4 uA; at 20 uA it is a stretch row.

.. image:: noise.png

The input-referred noise at 4 nA and tt from 100 Hz to 1 MHz. The noise
row reads it at the 10 kHz carrier, 101 fA/rtHz against 150 (CI's
``signoff run``, extracted leaves).

.. image:: thd.png

The sweep bench at every corner: THD at out with a 20% carrier from 4 nA
to 20 uA. The rows judge it at 4 nA and 4 uA. At tt and ss_cold it stays
below 5% up to 20 uA; at ff_hot it passes 5% from 20 nA up, where vgn
leaves N2 too little drain voltage.

Layout
------
.. image:: layout.png

The drawn top (``make plots``, from the Magic scripts), 72,100 um2. The
23-unit filter capacitor is on the left, the servo's two C_s arrays and
the averager's unit along the bottom, and the input_mirror with its four
coupling units in the middle, with the buffer, the follower and the bias
reference on its right. DRC is clean in the kit's KLayout deck and netgen
matches the top with 120 devices. The extraction of the top (``signoff run
signoff/front_end.toml``) puts 135 fF on vgn,
38 fF on vout and 80 fF on pd, against the 40, 15 and 30 fF of wire load
estimated between the cells.

Blocks
------
.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current at 4 nA (tt)
   * - bias_reference
     - 20-finger PMOS diode on ibias, a 17 MOhm triode filter and 1.95 pF to vdd
     - 10 nA reference
   * - input_mirror
     - P0 (13 fingers), P1 (1), P2 (13), leg (78), two 4-finger law copies of P0 with series NMOS turnarounds, diodes D1 to D3, the 0.5 nA leg drive, 5.4 pF from pd to the leg gate
     - the signal path, plus about 2 nA in the law copies
   * - level_follower
     - source follower with its 20 nA current-source load, the up step of the law chain from vsh to mid
     - 20 nA
   * - current_filter
     - N1, N2 (13 units), N4 fast charge, N6 fast pull-down, 23 cap_cmim units (31.0 pF), 96 fF at vout
     - signal path
   * - offset_servo
     - 0.5 nA averager, two 5T comparators on 2.5 pA tails with 8.1 pF each, a trim pair on a tail of three N1 fingers, trim output apart from the sense input
     - about 3 nA
   * - output_buffer
     - 5T OTA, PMOS pair in its own well, 50 nA tail
     - 54 nA

The currents are the design's sizing targets for the schematic, not a
run's figures; the supply row measures their sum with the mirrors.

Cell ports
----------
.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Note
   * - bias_reference
     - vdd ibias vbp
     -
   * - input_mirror
     - vdd vss pd vgn vout vsh mid vbp legdrive leggate
     - vsh and mid meet the level_follower; the leg gate and its drive are
       tied in front_end, and the stability bench opens the loops there
   * - level_follower
     - vdd vss vbp in out
     - in on vsh, out on mid
   * - current_filter
     - vdd vss vgn vout
     -
   * - offset_servo
     - vdd vss vout vgn trim vbp
     - front_end ties trim to vgn; offset_open ties it to vdd
   * - output_buffer
     - vdd vss vp vn out vbp
     - front_end ties vn to out; the stability bench opens the loop there

Model
-----
model/front_end.sv is a real-number SystemVerilog model of the signal path,
advanced in steps of 1 us: the pd pole, the bypass law with its own loop
corner, the filter node with C and N1 as a diode, the output node with its
resistance and capacitance, the servo as one pole from vout - vgn to the
trim current, and the buffer's closed-loop gain and pole. It holds no
number of its own. The ``model`` bench runs block simulations of the
extracted leaves at the corner (operating points at 4 nA, 40 nA, 100 nA,
400 nA, 4 uA and 20 uA, the light-to-P2 transfer with vout held, and the
admittances of vgn and vout at 10 kHz), writes the tables, builds the
model with Verilator, and runs a long record: a 10% carrier carrying a
2% heartbeat at 1.2 Hz, with the ambient stepping from 4 nA to 100 nA to
4 uA and back, 3.5 s at each level. The record checks its own gain at each
level, the same gain on the way back, and settling within 20 ms after each
step. The bench then runs the transistors at 4 nA, 100 nA and 4 uA and
compares.

.. list-table::
   :header-rows: 1

   * - Corner
     - model gain 4 nA / 100 nA / 4 uA (mV/nA)
     - transistors (mV/nA)
     - largest gap (dB)
     - record's failed checks
   * - tt
     - 63.9 / 5.20 / 0.151
     - 63.6 / 5.30 / 0.153
     - 0.17
     - 1 (100 nA to 4 nA settles in 37.2 ms)
   * - ss_cold
     - 80.8 / 5.88 / 0.170
     - 81.2 / 6.00 / 0.172
     - 0.19
     - 1 (100 nA to 4 nA settles in 34.6 ms)
   * - ff_hot
     - 0.67 / 1.90 / 0.120
     - 0.62 / 1.88 / 0.117
     - 0.66
     - 5 (the fast-hot corner's lost 4 nA conversion)

.. image:: gain.png

The plot is ``make plots``, from the ``model_sweep`` bench at tt: the model
and the extracted leaves at every half decade (the longer runs give every
corner). The table's figures are from ``signoff sim signoff/mendrange.toml
model`` on the extracted leaves, as CI runs it. The record's slow step down from 100 nA to
4 nA is the filter corner at 4 nA, about 38 Hz by hand from N1's 0.25 nA
in the model bench's block run (extracted leaves) on 31.0 pF, together
with the servo, the
same tail that makes the step_down row a stretch. At ff_hot the model
follows the transistors' lost conversion, because its tables come from the
same block runs.

Changes from the published design
---------------------------------
The published 0.18 um converter ("Wide-Dynamic-Range and High-Sensitivity
Current-to-Voltage Converters", section II) bypasses the input with a leg
driven from vgn through a voltage shifter, uses a large grounded NMOS as
the filter capacitor, and settles its DC mismatch compensation with
comparators on the raw output. Here the leg follows a law of slope 2 taken
from copies of P0 at the photodiode node, so the N1 current grows 22 times
over three decades at tt (``make mirror_law``, extracted leaves) instead
of tracking the input, which lets one
31.0 pF MIM array keep the filter corner below the carrier at 4 uA on a
3-sigma die. The
law's loop stays local to pd, so the carrier at vout sees the filter corner
alone. The leg gate takes its AC from pd through a MIM capacitor, so the
leg shares the carrier in the ratio of the DC. The servo averages vout
before two very slow comparators, and its trim currents are copied from N1,
so its loop gain does not depend on the die's mismatch. The supply is
1.2 V instead of 1.8 V, which is why the filter pair runs at minimum length
and why the fast-hot corner is still open. The servo has no start-up boost:
every boost tried rang at 4 nA or cost the servo's margin (see the design
failures), so a die with large mismatch starts slowly. The carrier is 10 kHz,
the LED rate that the specification sets. Rejection, offset, noise, supply current, stability,
start-up, THD at both ends and the model's agreement are rows that the
published design did not report.
