Design review
=============

The plan was reviewed before any circuit existed, and a second reading of
the plan found two more cases (S1 and S2). The table keeps each failing
case, how bad it was, what the first cut does about it, and the run that
covers it. Runs named ``signoff run`` are the CI run of
``signoff/mendrange.toml``; ``make`` targets are longer runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The servo comparators saw the raw carrier at vout, switched every
       half cycle and settled 70 mV off vgn.
     - Blocks gain, THD, function, start-up
     - vout is averaged inside offset_servo before the comparators, and the
       comparator outputs carry the dominant pole.
     - carrier bench, figures ``vout_vgn_4n_20`` and ``vout_vgn_4u_10``
   * - R2
     - With N7 and N5 carrying only the correction current, the servo's
       gain followed the die's mismatch, so nominal benches passed and real
       parts failed.
     - Blocks stability on real dice
     - N7 and N5 carry standing currents copied from P1.
     - stability bench ``pm_servo``; ``make servo_mc`` over 30 samples
   * - R3
     - A follower-driven bypass compresses with a slope of 1 at most, so
       rejection at 4 uA stayed below 14 dB.
     - Blocks rejection
     - The leg follows a cube law: three diodes carry a copy of I_N1 and two
       followers at I_k climb back, so V_SG(leg) = 3 V(I_N1) - 2 V(I_k) and
       the leg takes r = (I_N1/I_k)^2 of P0's current.
     - rejection bench (``in1_*`` per level); ``make mirror_law``
   * - R4
     - The bypass onset moved 30 to 45 times with V_SG across corners.
     - Blocks gain and noise at ss_cold, rejection at ff_hot
     - The law compares PMOS units of one size at I_N1 and at I_k, so the
       onset depends on a current ratio, not on a threshold.
     - ``make mirror_law`` prints P0's share at 4 nA at every corner
   * - R5
     - The vout window did not fit at the corners.
     - Blocks THD at the corners
     - Minimum-length N1 and N2 units and a PMOS buffer pair in its own
       well; the window is not closed at ff_hot yet (see the pending list).
     - carrier bench ``thd_4n``, ``thd_4u`` at every corner
   * - R6
     - One cap_cmim of 15,000 um2 breaks MIM.g.
     - Blocks DRC
     - C is 17 units of 30 x 30 um, repeated as instances.
     - DRC of the drawn front end (layout not drawn yet, pending)
   * - R7
     - Four rows could not be measured as first defined.
     - Blocks stability and start-up rows
     - The Tcl measurements print 180 degrees with the loop gain's peak
       where there is no crossing, use period means for levels, and settle
       on the last exit from the band plus five periods.
     - ``tests/tcl`` (loop of DC gain 0.5, loop of 60 degrees, 75 mV sine on
       a ramp, a record that never settles)
   * - R8
     - The model had no input pole.
     - Costs model agreement
     - Not built yet; the model is pending.
     - model bench (pending)
   * - R9
     - The step-down stretch row is out of reach with the first budget.
     - Stretch row
     - None beyond R3; the row is printed with its figure.
     - step bench
   * - R10
     - The filter pair has little headroom in this kit.
     - Blocks THD at fast-hot
     - N1 and N2 are identical w=0.3u l=0.13u units. V_GS(N1) at 4 nA is
       0.18 V at tt and 0.04 V at ff_hot, below the 0.22 V target, which
       stays open.
     - carrier bench ``thd_4n``; ``in1_4n`` of the rejection bench
   * - R11
     - The output resistance is N2's alone, and vout needs a capacitance
       floor.
     - Costs THD margin
     - A single minimum-length N2 array and a 96 fF cap_cmim at vout.
     - carrier bench ``thd_4n``, ``thd_4u``
   * - R12
     - The buffer follows only above about 0.1 V and has a gain near 0.97.
     - Costs THD at fast-hot and model margin
     - PMOS input pair in its own well; the model is pending.
     - carrier bench ``thd_4n`` at ff_hot
   * - R13
     - N7 as a follower on vgn costs rejection, and long NMOS on vgn leak
       more than N1 carries.
     - Blocks rejection or the 4 nA operating point
     - N7 and N5 deliver through high-impedance drains. Every NMOS with a
       drain or source on vgn (N1, N4, N6, N5) is a minimum-length unit; the
       servo's PMOS mirror drain into vgn leaks 82 pA at ff_hot only while
       the trim is steered fully one way.
     - rejection bench; offset bench at every corner
   * - S1
     - A 1 nA comparator tail with 1 pF gives a gain-bandwidth of kHz, not
       Hz, so the servo loop is unstable; slowing it enough makes start-up
       too slow.
     - Blocks servo stability or start-up
     - The comparators run on 2.5 pA tails (ten minimum fingers in series
       below a 25 pA mirror) into 8.1 pF of C_s each, after a 0.5 nA
       averager, and N7 and N5 share a diode-degenerated tail copied from
       N1. The loop crosses at 16 Hz with 80 degrees at 4 nA and at 14 Hz
       with 89 degrees at 4 uA. C_s starts at vdd, so N7 and N5 start
       balanced at power-up; no boost yet, so a die with a 40% mismatch
       current started in 27 to 96 ms in block runs.
     - stability bench ``pm_servo``; startup bench; ``make servo_block``;
       ``make servo_mc``
   * - S2
     - The bypass leg and its gate shifter form a fast loop that no row
       measured.
     - Could oscillate at 4 uA
     - The leg gate takes its DC from the cube-law path, which starts at
       vgn and not at pd, and its AC from pd through 5.4 pF, so no shifter
       pole sits inside the fast loop; above the coupling corner the leg
       acts as a diode beside P0. Opened at the leg gate, the leg's loop
       has a gain of 73 at 4 uA and crosses at 28 MHz with 100 degrees at
       every corner. The bypass loop opened at vsh had 23 degrees at 4 uA
       with a 2.7 pF coupling and a 2.5 nA follower, and has 58 degrees
       with 5.4 pF and 0.5 nA.
     - stability bench ``pm_input``, the worse of the loops opened at vsh
       and at the leg gate (input_mirror brings the leg gate out apart from
       its drive for this)
