Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the
schematic at tt unless a corner is named.

Bypass loop with 23 degrees of margin at 4 uA
---------------------------------------------
The first input_mirror coupled the leg gate to pd through 2.7 pF and fed it
from a 2.5 nA follower. The bypass loop, opened at vsh, had a DC gain of 73
at 4 uA and crossed at 3.8 kHz with 23 degrees. Cause: the leg gate takes
its DC from the cube-law path alone, so below the coupling corner the leg is
a current source and the loop gain is 3r rather than the near 2 of a leg
that follows pd. Fix: 4 coupling units (5.4 pF) and a 0.5 nA second
follower move the corner to about 400 Hz, so the leg acts as a diode beside
P0 through the loop's crossover. The margin is 58 degrees at 4 uA.

Input noise of 239 fA/rtHz at 4 nA
----------------------------------
With the same first sizing the noise at 10 kHz was 239 fA/rtHz against 150.
Cause: the level_follower copy and the diode stack put their noise on the
leg gate, and the leg's large transconductance put it into pd. Fix: the
lower coupling corner of the note above filters that noise before the leg
gate; the noise is 113 fA/rtHz.

Relaxation after the 100 nA step
--------------------------------
A 2.7 pF filter capacitor on vsh, tried against the noise above, made vout
swing between 24 mV and 0.57 V for milliseconds after the step from 4 nA to
100 nA. Cause: a third pole in the bypass loop, with N4's fast charge
kicking vgn on each swing. Fix: the capacitor was removed in favour of the
coupling corner.

Transient started from zero
---------------------------
An early carrier run used ``uic``, so every node started at 0 V and vout
spent the whole record below 50 mV. Fix: every transient starts from a
checked operating point.

ngspice variable names in write commands
----------------------------------------
``write carrier_$case.raw`` wrote a file named ``carrier_``, because ngspice
read ``$case.raw`` as one variable, and ``{$case}`` turned ``4n_10`` into a
number. Fix: each case is written out in its own block of the deck.

Bypass law across corners
-------------------------
The input_mirror block run shows P0 keeping 0.76 of the input at 4 nA at tt
and 0.94 at ss_cold, but only 0.14 at ff_hot, and the N1 current reaching
17 nA at 4 uA at ss_cold. Cause at ff_hot: the PMOS unit carries 0.17 nA at
V_SG = 0, so the 39-finger leg conducts 6.7 nA with its gate at vdd, more
than the whole 4 nA input. Cause at ss_cold: the leg reaches strong
inversion at 4 uA, where its current no longer follows the exponential law.
Not fixed yet; see the pending list.

V_GS(N1) below 0.22 V at 4 nA
-----------------------------
A w=0.3u l=0.13u unit at 0.25 nA has V_GS of 0.18 V at tt, 0.30 V at ss_cold
and 0.05 V at ff_hot. Two stacked units reach 0.21 V at tt but double V_A to
1.6 V, which the THD at 4 uA cannot take, and a source lift of 0.3 V gains
only 45 mV. Not fixed yet.
