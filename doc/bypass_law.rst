Bypass law sensed at the photodiode
===================================

The first cut took the bypass law from the filter gate: a copy of N1 on vgn
pulled I_N1 through three stacked PMOS diodes, and two followers climbed
back to the leg gate. That law failed at ss_cold, where the three diodes at
17 nA needed 1 V of the 1.08 V supply, and over mismatch, where the single
minimum-length N1 copy moved the N1 current at 4 uA by tens of percent. It
also closed the law's loop through vgn, so the carrier at vout passed a
high-pass at (1 + T) gm(N1) / (2 pi C) and the loop's margin dipped between
the levels.

The law now senses the photodiode node itself. The figures below are from
the schematic netlists in ``signoff run signoff/mendrange.toml`` and
``make mirror_law``, ``make servo_mc`` as recorded in the longer runs.

Circuit
-------
Two copies of P0 (PC1, PC2, four fingers each, 4/13 of P0) carry the law
current. PC1 feeds an NMOS turnaround, each side two minimum-length units
in series, whose outputs sink that current at vsh and at low. The chain
from vdd to the leg gate alternates:

.. list-table::
   :header-rows: 1

   * - Step
     - Device
     - Current
     - Node
   * - down
     - D1 and D2, PMOS diodes, 4 fingers each
     - PC1 copy
     - vsh = vdd - 2 V(u)
   * - up
     - level_follower (source follower, 20 nA load)
     - 20 nA
     - mid = vsh + V(20 nA)
   * - down
     - D3, fed at mid by PC2
     - PC2 copy
     - low = mid - V(u)
   * - up
     - leg drive (follower, 0.5 nA load)
     - 0.5 nA
     - legdrive = low + V(0.5 nA)

Every unit in the chain and the leg is the 1u/0.5u PMOS of the mirror, with
its well on its source, and D1 to D3 run at the current density of P0. So
V_SG of the leg is 3 V(u) - V(20 nA) - V(0.5 nA), and in weak inversion
the leg takes r = (78/13) i_u^2 / (i_20 i_0.5) of the P0 current, growing
as the square of it. The leg has 78 fingers (six times P0) to stay near
weak inversion at 4 uA, and takes the carrier through the four coupling
units as before. Below the onset mid clips at vdd and the leg is held at
its V_SG = 0 current.

The level_follower cell is now the specification's two-transistor
follower. The leg drive is the same pair inside input_mirror, at 0.5 nA
so that the coupling corner stays near 400 Hz.

The law's loop is local: pd, the copies, the chain and the leg, with the
dominant pole at the leg drive. vgn is no longer in it, so the filter
corner is gm(N1) / (2 pi C) alone, and the servo corrects the mirror
mismatch without help from the law. Its standing currents are therefore
raised from two to three N1 fingers.

The conflicts at their worst corners
------------------------------------
.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Conflict
     - Figure at the worst corner
     - Status
   * - 1, turn-off against range
     - ff_hot, 4 nA: the leg keeps 94% of the input (r = 16), gain
       0.65 mV/nA, noise 1158 fA/rtHz
     - open. 78 fingers at V_SG = 0 carry about 13 nA at 70 C. Only a
       gate above the leg's source turns it off.
   * - 2, filter-pair headroom against rejection
     - ss_cold, 4 uA: I_N1 7.4 nA, rejection 16.1 dB with 17 units (tt
       18.8 dB, ff_hot 17.7 dB), and 18.7 dB with the 23 units of the
       mismatch fix (extracted leaves); ff_hot 4 uA: THD 11.0% with the
       trough in N2's triode
     - rejection closed, the ff_hot trough open
   * - 3, the vout window
     - ff_hot, 4 nA: vgn near 55 mV, so a 20% carrier at the 4 nA gain
       would reach ground; today the carrier there is small only because
       the leg takes it
     - open. Needs a filter pair whose diode voltage at sub-nA currents
       stays above 0.15 V at 70 C
   * - 4, loop gain against the carrier
     - the law's loop no longer passes vgn; pm_input at least 105 deg at
       4 nA, 100 nA, 400 nA and 4 uA in every corner
     - closed
   * - 5, stacked drops at 1.08 V
     - ss_cold, 4 uA: vsh at 0.43 V, with two diode drops above it in
       place of three
     - closed
   * - 6, the law's mismatch
     - 30 samples at tt: rejection at 4 uA 16.7 to 20.5 dB on the
       schematic; on the extracted leaves one sample read 12.3 dB with
       17 units and the least reads 14.8 dB with 23
     - closed with the larger C; the NMOS turnaround's minimum-length
       units set most of the spread

What stays open
---------------
At ff_hot the sg13_lv units at sub-nA currents sit at V_GS of 20 to 50 mV.
The leg cannot be turned off from its gate, and the NMOS filter pair puts vgn,
and with it vout, within 50 mV of ground at 4 nA. Fixing the leg alone would
put the full 4 nA carrier onto a vout that cannot swing, so thd_4n at ff_hot
(met today at 1.3%) would be lost. The next step is a filter pair whose diode
sits below vdd (long narrow PMOS units, 158 mV at 0.25 nA and 70 C) with an
NMOS-input buffer, together with a leg whose source is lifted by a series
device held off below the onset.
