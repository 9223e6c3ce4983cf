Longer runs
===========

These runs are outside CI. Every figure is from the schematic netlists
(xschem cells, estimated wire loads), simulated by ``signoff sim`` on the
kit's corner models.

Bypass law at every corner
--------------------------
``make mirror_law`` runs the input_mirror block bench (input_mirror,
level_follower, current_filter and bias_reference, no servo) at each corner
and prints the N1 current, the leg's ratio r and P0's share of the input.

.. list-table::
   :header-rows: 1

   * - Level
     - I_N1 tt (nA)
     - r tt
     - P0 share tt
     - I_N1 ss_cold (nA)
     - r ss_cold
     - P0 share ss_cold
     - I_N1 ff_hot (nA)
     - r ff_hot
     - P0 share ff_hot
   * - 4 nA
     - 0.25
     - 0.31
     - 0.76
     - 0.30
     - 0.065
     - 0.94
     - 0.28
     - 5.5
     - 0.15
   * - 40 nA
     - 0.96
     - 2.3
     - 0.30
     - 1.7
     - 0.84
     - 0.54
     - 0.60
     - 6.9
     - 0.13
   * - 400 nA
     - 2.7
     - 11.0
     - 0.083
     - 5.6
     - 4.6
     - 0.18
     - 1.5
     - 22.4
     - 0.043
   * - 4 uA
     - 7.2
     - 43.0
     - 0.023
     - 16.9
     - 17.6
     - 0.054
     - 4.0
     - 82.1
     - 0.012
   * - 20 uA
     - 17.6
     - 89.3
     - 0.011
     - 61.7
     - 24.5
     - 0.039
     - 9.3
     - 174
     - 0.0057

At tt the N1 current grows 29 times from 4 nA to 4 uA. P0 keeps 0.76 of
the input at 4 nA at tt, short of the 0.8 of the budget, and 0.94 at
ss_cold. The law fails at ff_hot, where the leg cannot turn off, and loses
its slope at ss_cold above 400 nA (see the design failures).

Servo margin and rejection over mismatch
----------------------------------------
``make servo_mc`` runs the stability and rejection benches at tt over 30
fixed-seed mismatch samples (rows of ``runs/montecarlo.toml``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Greatest
     - Limit
     - Samples outside
   * - pm_servo, worst of 4 nA and 4 uA (deg)
     - 71.5
     - 85.9
     - 93.8
     - at least 45
     - 0 of 30
   * - rejection at 4 uA (dB)
     - 5.8
     - 15.3
     - 23.8
     - at least 14
     - 11 of 30

The servo keeps at least 71 degrees on every sample. The rejection at 4 uA does
not: with single minimum-size units for N1 and its level_follower copy,
the copy's error enters the cube law three times, and the N1 current at
4 uA spreads with it. This stays open with the bypass law.

Servo beside a bare core
------------------------
``make servo_block`` runs the offset_servo block bench at tt: two copies of
the core from the same photodiode current, one with the servo and one
without, a deliberate mismatch current into vout, the servo loop opened at
its vout input, and a start-up from a 100 us supply ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 nA
     - 4 uA
   * - loop gain at DC, crossing, margin
     - 22, 15.5 Hz, 80.9 deg
     - 221, 13.8 Hz, 88.6 deg
   * - gain with and without the servo (mV/nA)
     - 71.3 and 72.1
     - 0.173 and 0.173
   * - THD at 10% with and without the servo (%)
     - 0.52 and 0.53
     - 0.78 and 0.78
   * - rejection with and without the servo (dB)
     - 44.2 and 44.3
     - 16.5 and 16.5

A mismatch current of 20% and 40% of P2's current, either sign, leaves
0.78 mV at 100 nA and 0.86 mV at 4 nA. The servo draws 2.8 nA at 4 nA, and
the start-up at 4 nA settles in 2.7 ms on a nominal die. Block runs with a
40% mismatch current during start-up, made while the servo was designed and
not kept as a bench, settled in 27 ms (+40%) and 96 ms (-40%), because the
comparators slew on 2.5 pA with no boost.
