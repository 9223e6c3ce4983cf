Design review
=============

The plan was reviewed before any circuit existed, and a second reading of
the plan found two more cases (S1 and S2). The plan's section on closing
the corners was read once more after the first cut (C1 to C6), and the
bypass law sensed at the photodiode was reviewed as a change of its own
(rows L). The table keeps each failing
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
     - The leg follows a law of slope 2: three diodes at P0's density, fed
       by copies of P0, go down and two followers come back up, so
       V_SG(leg) = 3 V(P0 unit) - V(20 nA) - V(0.5 nA) and r grows as the
       square of the P0 current.
     - rejection bench; ``make mirror_law`` (``in1_*`` per level)
   * - R4
     - The bypass onset moved 30 to 45 times with V_SG across corners.
     - Blocks gain and noise at ss_cold, rejection at ff_hot
     - The law compares PMOS units of one size at P0's density and at the
       followers' currents, so the onset depends on a current ratio, not on
       a threshold. At ff_hot the leg still cannot turn off (C1).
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
     - C is 23 units of 30 x 30 um, repeated as instances (17 until the
       mismatch fix of L5).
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
     - None beyond R3. The row is printed with its figure from a 60 ms
       record, since 15 ms ended on the servo's tail.
     - step bench
   * - R10
     - The filter pair has little headroom in this kit.
     - Blocks THD at fast-hot
     - N1 and N2 are identical w=0.3u l=0.13u units. V_GS(N1) at 4 nA is
       0.18 V at tt and 0.04 V at ff_hot, below the 0.22 V target, which
       stays open.
     - carrier bench ``thd_4n``; ``in1_4n`` of ``make mirror_law``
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
     - The leg gate takes its DC from the law's chain and its AC from pd
       through 5.4 pF, so the chain's poles sit below the coupling corner
       and above it the leg acts as a diode beside P0. Opened at the leg gate, the leg's loop
       has a gain of 81 to 134 at 4 uA and crosses at 26 to 33 MHz with at
       least 105 degrees at every corner. The law's loop opened at vsh
       peaks at a gain of 1.3 at 4 uA and tt, crossing at 520 Hz with 140
       degrees.
     - stability bench ``pm_input``, the worse of the loops opened at vsh
       and at the leg gate (input_mirror brings the leg gate out apart from
       its drive for this)
   * - C1
     - Three of the four ways to turn the leg off cannot work at ff_hot,
       where any unit spans only 100 to 300 between V_SG = 0 at 70 C and
       the top of weak inversion at 0 C.
     - Blocks gain_4n, gain_ratio, noise, function at ff_hot
     - Open after three recorded attempts (see the design failures). The
       78 lv fingers carry about 13 nA at V_SG = 0, so P0 keeps 0.06 of
       the input at ff_hot and 4 nA. An hv leg with a four-diode law kept
       0.82 on the schematic, but the window of C4 then fails at ff_hot
       and THD at 4 uA loses most of its margin at tt and ss_cold.
     - carrier and noise rows at ff_hot; ``make mirror_law``
   * - C2
     - The trough floor was set too low; the buffer's output device needs
       vout above 0.12 to 0.15 V.
     - Blocks thd_4u at ff_hot
     - Open after three recorded attempts. The swing at 4 uA is
       0.2 V_A(N2), 125 mV at tt, and vgn at ff_hot and 4 uA is 0.16 V, so
       THD there is 11%. An hv filter pair lifts vgn but doubles V_A, and
       thd_4u then fails at tt and ss_cold.
     - carrier bench ``thd_4u``, ``vout_min_4u_20``; ``make sweep``
   * - C3
     - The rejection ceiling was taken at the easiest corner: 8 nA at 0 C
       with the bcs capacitor.
     - Blocks rejection at ss_cold
     - The alternating law holds I_N1 at 4 uA to 5.5 nA at tt, 7.4 nA at
       ss_cold and 4.2 nA at ff_hot; 16.1 dB at ss_cold with 17 units,
       18.7 dB with the 23 of L5.
     - rejection bench at every corner; ss_cold_bcs in ``make crossings``
   * - C4
     - The vout window across corners was missing.
     - Blocks thd_4u at ss_cold or ff_hot
     - Closed at tt and ss_cold (troughs 117 mV and 228 mV at 4 nA, peak
       545 mV at ss_cold and 4 uA, inside the buffer's 0.74 V). Open at
       ff_hot, where vgn sits at 52 mV at 4 nA, after the attempts of C1
       and C2.
     - datasheet window table from ``make sweep``
   * - C5
     - A replica error passes into the N1 current almost wholly for a stiff
       law, and the margin under the rejection ceiling is small.
     - Blocks rejection over mismatch
     - The law takes its current from two 4-finger copies of P0 through
       8-finger series NMOS pairs instead of one N1 unit. At 4 uA the law
       passes a relative error in r into I_N1 at about a third.
     - ``make servo_mc``: on the schematic with four trim fingers 16.7 to
       20.5 dB at 4 uA over 30 samples; on the extracted leaves with three
       fingers 12.3 to 22.0 dB over 30 samples with 17 filter units,
       and 14.8 to 24.8 dB with 23 (L5)
   * - C6
     - The input loop's margin dipped to 41 degrees at 100 nA between the
       levels that the bench measured.
     - Blocks stability_input at 100 nA
     - The law's loop no longer passes vgn. The stability bench prints every
       margin at 4 nA, 100 nA, 400 nA and 4 uA under the rows' names:
       pm_input at least 105 degrees and pm_servo at least 65.5 degrees
       at the three corners, and pm_servo at least 57.4 degrees over 30
       mismatch samples on the extracted leaves (71.0 and 64.7 with the
       17 filter units).
     - stability bench at every corner; ``make servo_mc``
   * - L1
     - The servo's range against the mismatch of the single N1 unit: at
       ss_cold an N1 threshold shift of -50 mV (2.5 sigma of N1 against
       N2) leaves +376 mV, and at ff_hot the offset follows N1 at 0.26 mV
       per mV (30 samples at ff_hot: mean and 3 sigma -90 to +98 mV).
     - Blocks the offset row at ss_cold and ff_hot
     - Open. Resizing the servo alone traded the range for margin,
       start-up or ss_cold operating points (design failures, offset
       servo out of range); a smaller N1 mismatch needs a new filter pair.
     - offset bench at tt, ss_cold and ff_hot, 30 samples each
   * - L2
     - With four trim fingers the nominal start-up at tt took 19.8 ms
       against 20 ms, and mismatched dice take tens of milliseconds to
       seconds: the comparators move their outputs on about 1 pA into
       8.1 pF.
     - Blocks start-up on real dice
     - The trim tail went back to three fingers (see the design failures).
       A start-up boost that engaged only above 47 mV of averaged error
       made the loop ring at 4 nA, and a matched trim stage with twice the
       comparator slew started 3 of 5 samples but cost the margin, so the
       start-up over mismatch stays open: on the extracted leaves 1 of 30
       samples settles at both levels within 20 ms.
     - startup bench; ``make startup_mc``
   * - L3
     - The leg stays on at 70 C in every process, not only ff: at tt,
       70 C and 4 nA the gain is 18.5 mV/nA and the noise 199 fA/rtHz; at
       sf, 70 C 12.9 mV/nA.
     - Blocks gain_4n and noise at the hot end of the range
     - Open, with C1. On the extracted leaves P0 keeps 0.39 of the input
       at 4 nA at sf_hot and 0.42 at fs_hot.
     - ``make crossings`` (sf_hot, fs_hot)
   * - L4
     - The NMOS turnaround copies PC1 at 1.5 times at tt and 4 nA and 1.28
       times at 4 uA, from the drain voltage, so D1 to D3 run above P0's
       density. With exact copies the rejection at 4 uA would fall to
       15.7 dB at tt and 13.8 dB at ff_hot.
     - Costs margin
     - Open. Cascoding NS and NT to the diode's drain level, with the law
       re-centred, is the fix.
     - rejection bench; ``make mirror_law``
   * - L5
     - Rejection at 4 uA at ss with the bcs capacitor is 14.4 dB, and over
       30 samples at ss_cold the least is 13.5 dB: the error between PC2
       and NT enters the follower's current.
     - Costs margin (the rows hold at their corners)
     - Fixed with a larger C. On the extracted leaves, sample 25 of the
       30 at tt read 12.3 dB; the error was the law's (the NMOS turnaround
       first, then PC1 and PC2), which moves P1's current. Longer
       turnaround units leak, so C went from 17 to 23 units: the least of
       the 30 samples reads 14.8 dB, ss_cold 18.7 dB and the ss crossing
       with the bcs capacitor 17.0 dB.
     - ``make crossings`` (ss_cold_bcs); ``make servo_mc``
   * - L6
     - Rejection at 20 uA is 13.9 dB at tt and 10.4 dB at ss_cold; the law
       raises I_N1 by the cube root of 5 from 4 to 20 uA.
     - Stretch row
     - Accepted; the row is printed with its figure.
     - rejection bench ``at_20u_db``
   * - L7
     - THD at 4 uA at fs, 70 C and 1.32 V is 5.4%, with the trough at
       92 mV.
     - Blocks thd_4u at that crossing
     - Open, with C2.
     - ``make crossings``
   * - L8
     - The operating point fails at sf_cold and 4 nA and falls back to a
       transient one that is not a DC state (P1 at 7 pA against N1 at
       534 pA).
     - Doubt about what a bench reports
     - Fixed in part. Every bench's post now fails on a transient
       operating point, so such a run is reported as failed, never read.
       The failure itself stays where it occurs (see the longer runs).
     - review runs at sf_cold

The hot corner on sg13_lv devices
---------------------------------
The change written in "The hot corner on sg13_lv" (the change note beside
this file) was reviewed by one reading that had only the specification
and the note, working ff_hot at 4 nA and 4 uA, ss_cold at 4 uA and 1.08 V,
and a 3-sigma die through it by hand and with single-device runs (rows
K). The findings that the plan's own review of that section made (H1 to
H6) get rows too. The change is built as a candidate circuit on the
schematic and drawn cell by cell, and it is not yet the landed
front end (see the longer runs, "The hot-corner candidate"), so "fixed"
below means fixed in the candidate.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - H1
     - A PMOS filter pair at the top rail leaves the copy 0.08 to 0.14 V
       at the 4 nA crest at ff_hot, and no 5T buffer reaches that close
       to vdd.
     - Blocks gain_4n and thd_4n at ff_hot
     - Not taken. The filter pair stays NMOS, with a 40-stack diode that
       puts vgn at 0.19 V at 4 nA at ff_hot.
     - current_filter block run (window table of the change note)
   * - H2
     - The PMOS pair's turnaround reads up to 3.2 times high at ff_hot.
     - Blocks stability_servo and function at ff_hot
     - Not taken, as H1.
     - as H1
   * - H3
     - A stacked N1 against single N2 units wants A2 near 5 and about
       1 pF at vout, or the 4 nA trough falls below the floor.
     - Blocks thd_4n at ff_hot
     - A2 = 20 with five N2 units and three cap_cmim units (about 4 pF)
       at vout, because a single N2 unit needed a 3-sigma trim of 10 to
       20 N1 currents (K1). Candidate on the schematic: gain_4n 75.3,
       70.9 and 54.5 mV/nA and thd_4n 1.56, 1.43 and 1.17% at tt,
       ss_cold and ff_hot.
     - carrier bench at every corner (``make hot_corner``)
   * - H4
     - A law that reads vgn sees the servo's trim.
     - Blocks P0's share at ff_hot, and start-up
     - Kept as the rule: the law reads copies of P0 at pd.
     - input_mirror block run; startup bench
   * - H5
     - The leg's floor holds only with its gate within 6 to 8 mV of vdd.
     - Blocks gain_4n and noise at ff_hot
     - The leg drive F2 (52 units in series on 0.5 nA) starves at 4 nA,
       so its load takes legdrive to within 11 to 12 mV of vdd at
       ff_hot. P0's share there reads 0.79 through P2, which over-reads
       P0 (K6).
     - input_mirror block bench ``share_4n`` at every corner
   * - H6
     - The first cut's 17-unit capacitor would give 11.8 dB at ss_cold.
     - Blocks rejection
     - 23 units kept. Rejection at 4 uA relies on P0 and P1 in moderate
       inversion, shown by runs: 21.6 dB at ss, 0 C with the bcs
       capacitor in the mirror block run, and a worst of 25.7 dB over 4 nA
       to 4 uA at tt and ff_hot for the candidate on the schematic (its
       ss_cold run lost the operating point).
     - rejection bench; ``make crossings`` (ss_cold_bcs)
   * - K1
     - N2's threshold mismatch moves vout's DC level by 44 mV at 3 sigma,
       so the 4 uA swing leaves a buffer window of 0.30 to 0.86 V at
       ss_cold by 8 to 14 mV and reaches its bottom at ff_hot.
     - Costs thd_4u on mismatched dies
     - The buffer's load mirror is widened from 4u/1u to 16u/1u, which
       lowers its V_SG by about 45 mV, so the window reaches 0.90 V at
       ss_cold with 130 mV left on the input device and 87 degrees of
       margin; N2 is five units rather than four.
     - output_buffer block bench (DC sweep to 0.9 V); a mismatch run of
       the carrier at ss_cold and ff_hot is still to be made
   * - K2
     - The law's NMOS turnaround of minimum units has a 3-sigma copy
       error of 4.3 to 5.7 times, which no mismatch run contained.
     - Costs rejection and the P0 share over mismatch
     - In part. The reading assumed one 0.15u unit per level; NM and NS
       are eight 0.3u fingers per level (1.25 um2), but NT, which feeds
       D3, is one 0.3u finger per level, and its error enters the law
       once. Open.
     - ``make servo_mc`` on the candidate (rejection at 4 uA over 30
       samples with the law), not yet run
   * - K3
     - A tenfold step down to 4 nA keeps N2 over-driven for 7 to 12 ms,
       with vout below the buffer's window.
     - Stretch row step_down
     - None: halving C or doubling A1 costs 6 dB of rejection. The row
       stays printed with its figure.
     - step bench
   * - K4
     - With A2 = 20, P2 draws about 2.2 uA at 4 uA, so the front end
       runs near 3 uW there against the specification's "under a
       microwatt".
     - Supply at 4 uA (the locked supply row is at 4 nA)
     - Open and listed. At 4 nA the candidate draws 176 nA at tt against
       the 500 nA row.
     - supply bench; a supply reading at 4 uA is still to be added
   * - K5
     - The note's noise figures left out N2, whose flicker adds 34 to
       48 fA/rtHz.
     - Costs noise margin
     - Measured whole: the candidate reads 84.5, 87.2 and 83.6 fA/rtHz
       at tt, ss_cold and ff_hot on the schematic, against 150.
     - noise bench
   * - K6
     - At ff_hot a leg V_SG of 11.5 mV and a P0 share of 0.831 cannot
       both hold; 30 units at 11.5 mV carry 0.91 nA, a share of 0.77.
     - Costs the P0-share budget (0.8) and gain_4n margin
     - Open. The block bench reads the share through P2, whose higher
       V_SD over-reads P0 at ff_hot; the leg's own current must be read.
       The 4 nA gain at ff_hot is 54.5 mV/nA on the schematic all the
       same.
     - input_mirror block bench, with the leg current read directly
   * - K7
     - Operating points that fail at some levels at tt and ss_cold were
       left to the simulator options; a failed point can hide a second
       state of the law's loop.
     - Doubt about every bench at ss_cold
     - In part. The failures came with reltol at 1e-4 and follow the
       solver's pivot order across more than a hundred inner nodes of
       series stacks at pA; the front end's options are now ngspice's
       defaults with gear integration, with which the landed circuit
       converges everywhere. The candidate still loses the operating
       point at ss_cold in some benches and in the extracted input_mirror
       block bench unless a 1e13 ohm shunt and a gmin of 1e-13 are
       added, and that shunt corrupts the servo. The candidate's start-up
       runs end unsettled at 22 ms, so they neither show nor rule out a
       second state.
     - ``make operating_points``; startup bench
