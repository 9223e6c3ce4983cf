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
