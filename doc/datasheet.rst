Datasheet
=========

The front end converts the photodiode current at pd into a voltage at out
with a gain that falls as the ambient rises, so the 10 kHz carrier stays
near 20 to 90 mV at out from 4 nA to 4 uA of ambient. The figures below are
from the schematic netlists (xschem cells with estimated wire loads) in
ngspice 45 on the IHP SG13G2 corner models, run by ``signoff run
signoff/mendrange.toml`` and ``signoff sim`` on the carrier bench. Nothing
is drawn or extracted yet.

Operating window
----------------
The carrier bench at 20% modulation gives vgn's mean and the extremes of
vout over the last millisecond of each run.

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
     - 126
     - 232
   * - tt
     - 4 uA
     - 296
     - 158
     - 434
   * - ss_cold
     - 4 nA
     - 310
     - 248
     - 370
   * - ss_cold
     - 4 uA
     - 427
     - 278
     - 580
   * - ff_hot
     - 4 nA
     - 55
     - 37
     - 42
   * - ff_hot
     - 4 uA
     - 158
     - 69
     - 258

At ff_hot the window is closed: vgn at 4 nA sits at 55 mV and the carrier
at vout is lost (see the pending list). At ss_cold and 4 uA the peak of
580 mV stays inside the buffer's input range, which reaches 0.74 V at
1.08 V and 0 C.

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
     - P0 (13 fingers), P1 (1), P2 (13), leg (39), cube-law stack and two followers (12.5 nA and 0.5 nA), 5.4 pF from pd to the leg gate
     - 13 nA plus the signal path
   * - level_follower
     - one copy of N1 on vgn that draws I_N1 out of the diode stack
     - I_N1
   * - current_filter
     - N1, N2 (13 units), N4 fast charge, N6 fast pull-down, 17 cap_cmim units (22.9 pF), 96 fF at vout
     - signal path
   * - offset_servo
     - 0.5 nA averager, two 5T comparators on 2.5 pA tails with 8.1 pF each, a shared-tail trim pair copied from N1
     - 2.8 nA
   * - output_buffer
     - 5T OTA, PMOS pair in its own well, 50 nA tail
     - 54 nA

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
     - vdd vss pd vgn vout vsh vbp legdrive leggate
     - the leg gate and its drive are tied in front_end; the stability
       bench opens the leg's loop between them
   * - level_follower
     - vss vgn vsh
     - a copy of N1, so it needs neither vdd nor vbp
   * - current_filter
     - vdd vss vgn vout
     -
   * - offset_servo
     - vdd vss vout vgn vbp
     - the trim currents are copied from N1 through vgn, not from P1
   * - output_buffer
     - vdd vss vp vn out vbp
     - front_end ties vn to out; the stability bench opens the loop there

Changes from the published design
---------------------------------
The published 0.18 um converter ("Wide-Dynamic-Range and High-Sensitivity
Current-to-Voltage Converters", section II) bypasses the input with a leg
driven from vgn through a voltage shifter, uses a large grounded NMOS as
the filter capacitor, and settles its DC mismatch compensation with
comparators on the raw output. Here the leg follows a cube law against a
0.5 nA-class reference, so the N1 current grows 29 times over three decades
instead of tracking the input, which lets one 22.9 pF MIM array keep the
filter corner below the carrier at 4 uA. The leg gate takes its AC from pd
through a MIM capacitor, so the leg shares the carrier in the ratio of the
DC. The servo averages vout before two very slow comparators, and its trim
currents are copied from N1, so its loop gain does not depend on the die's
mismatch. The supply is 1.2 V instead of 1.8 V, which is why the filter
pair runs at minimum length and the bypass law runs out of headroom at the
corners.
