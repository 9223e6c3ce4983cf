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

Output held at ground after a step up
-------------------------------------
The first function plot showed vout near ground for 1.3 ms after the step
from 4 nA to 100 nA. Cause: N4 charges vgn past its final level while vout
is high, and only N1's small excess current pulls it back. Fix: N6, a
minimum-size NMOS diode from vgn into vout, the fast pull-down of the
published design; the time near ground is now about 0.8 ms, start-up at
4 nA 2.9 ms instead of 4.1 ms, and the 40 nA to 4 nA step 7.3 ms instead
of 8.5 ms.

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
The input_mirror block run (``make mirror_law``) shows P0 keeping 0.76 of
the input at 4 nA at tt and 0.94 at ss_cold, but only 0.15 at ff_hot, and
the N1 current reaching 17 nA at 4 uA at ss_cold. At ff_hot and 4 nA the
PMOS units run at a V_SG of 8 mV, so the three diode drops of the cube-law
stack sum to less than the first follower's V_SG: z1 would have to sit above
vdd, the bias fingers feeding the followers fall into triode, and the leg
gate ends at 37 mV below vdd, further on than P0. At ss_cold and 4 uA the
diode stack at 17 nA needs 1 V, so the level_follower copy is left with 90 mV
and the leg nears strong inversion. A stacked leg and a weaker unit were
tried (ff_hot share 0.25 at best, ss_cold rejection worse). Not fixed yet;
the law needs its chain referred to a node with headroom at both ends.

V_GS(N1) below 0.22 V at 4 nA
-----------------------------
A w=0.3u l=0.13u unit at 0.25 nA has V_GS of 0.18 V at tt, 0.30 V at ss_cold
and 0.05 V at ff_hot. Two stacked units reach 0.21 V at tt but double V_A to
1.6 V, which the THD at 4 uA cannot take, and a source lift of 0.3 V gains
only 45 mV. Not fixed yet.

Servo margin of 29 degrees at 4 nA
----------------------------------
The first offset_servo (5 pA comparator tails, 5.4 pF of C_s, no
degeneration in the trim pair) crossed at 78 Hz with 29 degrees at 4 nA.
Cause: too much loop gain against the filter pole near 95 Hz. Fix: diode
degeneration of N7 and N5, tails of ten minimum fingers in series (2.5 pA)
and 8.1 pF of C_s per comparator. The loop now crosses at 16 Hz with 80
degrees at 4 nA.

Averager offset of 21 mV
------------------------
An NMOS follower as the vout averager ran its output device at V_DS equal
to V_GS, about 40 mV, and added 21 mV of systematic offset. Fix: a
differential pair with diode loads and 1.35 pF across the loads.

Standing currents set by comparator offset
------------------------------------------
With N7 and N5 on tails of their own, the standing currents depended
exponentially on the comparator offset times its gain. Fix: N7 and N5
share one tail copied from N1.

Carrier injected by a pd-gated tail
-----------------------------------
A servo tail copied from P1 through pd carries the full carrier into vgn in
proportion to the correction. Fix: the tail copies N1 through vgn.

Servo operating point failing
-----------------------------
The operating point failed (NaN, gmin and source stepping failing, pd at
vdd) with the cap_cmim series resistor on the pA comparator outputs. Fix:
the C_s units are connected with their series-resistor side on vdd.

Start-up boost
--------------
A switched 100 pA boost with a timer made the two comparators' boosts
oscillate against each other at start-up. A proportional boost started
mismatched dice in 5 to 10 ms, but two of 30 mismatch samples stuck at
about +200 mV, because its threshold node cannot rise above the averager's
roof diode and its diode on the comparator outputs kept conducting. The
boost was removed, so a die with 40% mismatch starts slowly (see the
pending list).

Bias filter against gate leakage
--------------------------------
A single long PMOS of about 200 MOhm as the vbp filter in bias_reference let
the buffer tail run at 93 nA at ff_hot, because about 56 pA of PMOS gate
leakage per 100 fingers flowed through it. Fix: three unit fingers biased
from a second diode, about 17 MOhm; the drop is 1.9 mV at ff_hot.

xschem exit status and the kit's start-up file
----------------------------------------------
xschem exited with status 10 but wrote a netlist when a net touched only
input pins, and the IHP xschemrc failed with the machine's PDK=sky130A.
Fix: every net has a driver, and the Makefile sets PDK=ihp-sg13g2 for
xschem. The kit symbols print m=1 on every device, so every instance
carries its own format line without m.

Law copy that latched the leg on at ff_hot
------------------------------------------
The first version of the law sensed at pd turned its copy current round in
four 1u/1u NMOS fingers. At ff_hot these leak several nA at V_GS = 0, so
the diode stack carried that leakage even with no light, the leg gate went
low and the leg took 99.96% of the input at every level (P0 at a V_SG of
27 uV). Fix: minimum-length NMOS, which leak far less because of the halo.

Minimum-length turnaround reading three times high
--------------------------------------------------
With one 1u/0.13u NMOS on each side, the sink at vsh carried 3.3 nA for
1.1 nA into the diode side at tt and 4 nA, because its drain sat at 0.8 V
and the diode's at 0.2 V (DIBL), and at ss_cold and 4 uA it fell into
triode. The law lost its slope. Fix: each side is two minimum-length units
in series, which keeps the low leakage and takes most of the drain voltage
on the upper unit. The sink now tracks within about 15% from 4 nA to 4 uA.

Stacked law without headroom
----------------------------
Three stacked diodes at the density of P0 left vsh at 70 mV at ss_cold and
4 uA, and at a quarter of that density the law was too weak (I_N1 at 4 uA
of 12.7 nA at tt and 33.6 nA at ss_cold, rejection 9.8 dB at ss_cold).
Cause: the leg runs in moderate inversion at 4 uA, so a weaker law cannot
be made up by shifting it. Fix: the chain alternates, two diodes down, the
level_follower up, one diode down from its source, the leg drive up, so the
deepest node sits one follower drop higher (vsh at 0.43 V at ss_cold and
4 uA). I_N1 at 4 uA is 5.5 nA at tt and 7.4 nA at ss_cold.

Offset of one mismatch sample at 194 mV
---------------------------------------
With the law moved off vgn, sample 21 of the offset run read 194 mV while
the other 29 stayed within 20 mV. That die has N2/N1 at 4.4 instead of 13,
and the servo's P7 was at its full 2.45 nA, short of the 2.56 nA the die
needs. The law through vgn used to lower P2's current as the servo raised
vgn, and now the servo has to correct alone. Fix: the servo's trim tail
copies three N1 fingers instead of two. Four fingers also held the die
but slowed the nominal start-up at tt to 19.8 ms, because the larger
standing currents carry a larger systematic error between the P7 and N5
mirror paths, which the comparators must slew out. With three fingers
the offset row reads -20.8 to +28.9 mV and the start-up at tt 13.1 ms.

Start-up boost that rang
------------------------
Mismatched dice start slowly because the comparators move their outputs
on about 1 pA into 8.1 pF (28 of 30 samples took longer than the 22 ms
record). A boost was tried: a detector pair on the averager's outputs,
with its loads above half its tail, switched 0.5 nA through a 10:1 mirror
into both comparator tails once the averaged error passed about 47 mV.
Sample 3 then settled in 3 ms instead of more than 22 ms, and the offset
row did not move, but the nominal die at tt and 4 nA fell into a limit
cycle with vout swinging between 100 and 280 mV (pm_servo -10 degrees).
Cause: the boosted loop crosses far above the 51 Hz filter pole at 4 nA,
so it overshoots across the opposite threshold. The boost was removed.
A large-signal speed-up needs either a smaller mismatch to correct (a
filter pair of larger units) or a boost that cannot outrun the filter
pole.

Planted fault that xschem refused
---------------------------------
The first patch for the single-unit filter capacitor deleted sixteen
capacitor instances but left their wires, and xschem exited with status 10.
Fix: the patch removes the wires too, as a designer deleting the units
would.

The fast-hot corner, first attempt
----------------------------------
At ff_hot the sg13_lv units at sub-nA currents sit at V_GS of 20 to 50 mV.
The 78-finger leg carries about 13 nA at V_SG = 0, so P0 keeps 6% of the
4 nA input (gain 0.65 mV/nA), and vgn sits at 52 mV, under a 4 nA carrier
that would swing it by about 50 mV. Moving the law to pd did not change
this. A filter pair of long narrow PMOS units (0.15u/10u, diode on vgp
with the capacitor to vdd) was simulated outside the cells, fed from P1
and P2 through NMOS turnarounds: V_SG of the diode at 4 nA is 0.18 V at
ff_hot, 0.29 V at tt and 0.38 V at ss_cold, so vout sits 0.18 to 0.50 V
below vdd with N-side headroom to spare. Two problems showed: a series
output turnaround raises V_A at vout to about 3.7 V (a 0.7 V swing at
4 uA), so it must be a single minimum unit, and the 4 nA crest comes
within 0.11 V of vdd at ff_hot unless vout carries more capacitance. The
leg still needs a series device held off below the onset. Not adopted
yet: it changes four of the six cells and the buffer's input pair.

Device probes on extracted cells
--------------------------------
Once input_mirror and current_filter were drawn, the block bench and the
rejection bench stopped with "no such device", because the extraction
numbers every finger as a device of its own and the benches read P0, the
leg and N1 by name. Fix: the block benches read port currents through
series sources that the bench itself places (P2 copies P0, P1 feeds N1),
and the rejection bench no longer prints the N1 current, which ``make
mirror_law`` gives.

Transient operating point of the function run
---------------------------------------------
On the extracted leaves the function bench's own operating point
converged, but the transient's operating point failed at tt and fell back
to a transient one, which the benches now refuse. The ambient sweep had
met the same fallback at ss_cold and 10 nA on the schematic, where it
ended with vout at 2 mV. Fix: the function and sweep benches run with a
gmin of 1e-14 instead of the default 1e-12, which converges and puts less
false leakage on the pA nodes of the servo.
With the shot noise held 5 us, the sweep's transient operating point at
tt failed again: at 1 uA with 1e-14, and at 4 uA with 1e-15. The sweep now
runs with 1e-13, whose operating points converge at all twelve levels of
the three corners. The function bench keeps 1e-14, which converges at its
corners.
Over mismatch on the extracted leaves, sample 23's operating point fell
back to a transient one in the stability and rejection benches with the
default gmin; both now run with 1e-13, which converges on that sample and
at the three corners, where their figures moved by less than 0.01 dB and
0.01 degrees (0.2 degrees for the buffer at ff_hot and 4 nA, whose margin
is 114 degrees).

The fast-hot corner, second attempt
-----------------------------------
The bypass leg was made an sg13_hv_pmos array (78 fingers of 1u/0.45u),
which carries about 37 times less than the lv unit at V_SG = 0 at 70 C,
with one hv diode in the law's chain so that the hv threshold cancels.
With D1 alone as hv the law went flat (the lv drops move the hv leg by
only about n_lv/n_hv), and no sizing met both ends: P0's share at ff_hot
and 4 nA of 0.78 came with an N1 current of 13 nA at ss_cold and 4 uA.
A fourth diode and a third follower (D1 hv down, follower up, D2 down,
follower up, D3 and D4 down, leg drive up) restored the slope: P0 kept
0.82 of the input at ff_hot and 4 nA, and the N1 current at 4 uA was
4.7 nA at tt and 7.2 nA at ss_cold (schematic, ``mirror_law``). The
whole front end then read at ff_hot a gain_4n of 4.9 mV/nA, thd_4n 6.2%
and noise 225 fA/rtHz. The leg was off, but the full carrier now landed
on a vout that sits at 40 to 52 mV. The hv leg's lower gm/I also raised
thd_4u to 4.3% at tt and 4.4% at ss_cold. Not adopted: it fixes only the
leg, at the cost of THD margin, and both margins at the law's two ends
were about 2.5%.

The fast-hot corner, third attempt
----------------------------------
The filter pair N1 and N2, N4 and the servo's trim tail were made
sg13_hv_nmos units (0.3u/0.45u), N6 was removed, and the buffer was given
an NMOS input pair, so that vgn sits at 0.23 to 0.53 V at 4 nA across
the corners. The window held: with the leg removed at ff_hot the 4 nA
carrier converted at 94 mV/nA with 1.0% THD. But the hv unit's Early
voltage is 1.1 to 1.7 V instead of about 0.6 V, so the 20% swing at 4 uA
doubled to about 0.27 V, and thd_4u read 5.5% at tt and 6.3% at ss_cold
(4.3% at ff_hot). A minimum-length P2 would lower the resistance at vout,
but it copies the 0.5 um P0 in a ratio that moves from 0.7 to 7 across
the corners. The doubled resistance also took pm_servo at tt and 4 nA
from 71 to 46 degrees. Not adopted.

Together with the first attempt, these show what the fast-hot window
needs: a leg that is off by a threshold difference (the hv leg of the
second attempt) and a filter pair whose V_GS stays above 0.22 V at
ff_hot while its Early voltage stays near 0.6 V. Neither the kit's lv
NMOS (V_GS of 20 to 50 mV at sub-nA at ff_hot) nor its hv NMOS (V_A above
1 V) is both, and the PMOS pair of the first attempt moves the window to
the top rail, which changes four of the six cells.

Start-up over mismatch, fourth attempt
--------------------------------------
A run of the needed comparator outputs showed that most of the start-up
time goes into the trim stage's own mismatch: the nominal die needs
gate7 - gate5 of -5 mV, but mismatched dice need up to 160 mV, because
the minimum-size P7, P5 and N5 mirrors carry about 0.6 nA each against a
net correction of 0.2 nA. The trim pair and its mirrors were made 8 to
16 times larger, each comparator got a second tail stack (twice the
slew), and one of the six C_s units on each gate was moved to vss, so
that the gates power up near their final level and both comparators can
drive. On the schematic at tt, 3 of 5 mismatch samples started within
20 ms (none before), and the offset row read -11.0 to +15.7 mV. But the
doubled comparator gain took pm_servo at 4 nA to 48.8 degrees nominal and
below 45 degrees on 4 of 120 margins over 30 samples (least 32.3).
Four tail stacks started every quick sample within 17 ms at 32 degrees,
and a tail boost proportional to the comparator's steering fell into a
limit cycle at 4 nA. Not adopted. A settling bound follows from the loop
itself: with the crossover held below the filter pole at 4 nA (about
45 Hz) and vout's error clamped by N4 at about 0.25 V, the comparators
must travel less, which needs a trim stage whose standing current is
small against the correction, or a local null of the trim stage at
power-up that does not pass through the filter.

Model gains 2 dB low at ss_cold
-------------------------------
The first model took P0's share of the carrier to be its share of the DC,
and read P2's transfer from the light at 1 kHz with vout free to swing.
Its gain at 4 nA was 2.1 dB below the transistors at ss_cold and 0.9 dB
below at 4 uA at tt. Two causes: the leg's share of the carrier differs
from its share of the DC by up to 30% (the law's loop has its own corner
near 500 Hz, and the transfer keeps rising to the pd pole), and with vout
swinging P2's read current carried its own rds and Miller currents, which
the vout admittance counts again. Fix: the block run reads P2's transfer
with vout held by an AC short and takes its peak as the carrier share, and
the model splits P2's current into the law's share of the slow level and
the carrier share of the rest. The model then meets the transistors'
small-signal conversion within 0.1 dB at tt.

Model record ending in NaN at ff_hot
------------------------------------
At ff_hot the step from 100 nA to 4 uA drove vgn past the exponential of
N1 in one explicit step, and the record ended in NaN, which the first
checks did not count because every comparison with NaN is false. Fix: the
filter node is advanced with N1 linearised at the end of the step, and
each check is written so that NaN fails it. The capacitance at vout is
read at the lowest level only, because at 20 uA and ff_hot the 10 kHz
admittance is all conductance and its imaginary part read negative.

CI above 30 minutes
-------------------
With the model bench added, ``make check`` in a clean clone took 2594 s on
8 cores. The start-up bench alone took 22 minutes at tt: its two 22 ms
transients advanced in steps of 225 ns on average, because the bench
photodiode's transient shot noise changed value every 1 us and each change
is a breakpoint after which ngspice restarts with small steps. Running the
eight configurations side by side made it worse, as the start-up runs then
shared their cores. Fix: the shot noise is held for 5 us, which keeps its
density within 0.8% of 2 q I at the 10 kHz carrier, and the long
transients (start-up, step, function and the model's transistor runs) take
steps of at most 2 us, 50 a carrier period. The start-up bench then takes
3.4 minutes at tt and reads 11.2 ms against 11.3 ms before. The carrier
and sweep benches keep 1 us steps for THD. The servo's block bench, whose
record began at 6 ms, then had no point on 6 ms itself and its post
refused the window; its record now opens at 5.9 ms.

Rejection over mismatch on the extracted leaves
-----------------------------------------------
The rerun of ``make servo_mc`` with every leaf extracted and three trim
fingers found one sample of 30 (sample 25) at 12.3 dB of rejection at
4 uA, against 14; the others read 15.9 dB or more. Cause: at 4 uA the
filter's admittance is mostly its capacitor, so the carrier on vgn is P1's
share of the carrier over 2 pi f C, and P1's current follows P0's, which
the law sets. Sample 25 ran 121 nA in P0 against 69 nA on the nominal die,
and 11.9 nA in P1, twice the nominal. Over the 30 samples the standard
deviation of ln I(P0) at 4 uA was 0.19. Copies of the rejection deck with
the mismatch of chosen devices switched off (mm_ok = 0, one-off runs not
kept in the project) split it: the NMOS turnaround alone gives 0.16, all
else 0.11, of which PC1 and PC2 give 0.075. The turnaround's error enters
three times, twice through D1 and D2 and once through D3.

First attempt: the turnaround units at 0.5 um length with the same width.
At tt the 4 nA gain fell from 74 to 46 mV/nA on the schematic, and at
ff_hot to nothing, because long units lose the halo and leak, as in the
note on the law copy that latched the leg. Minimum-length fingers of 2 um
and 4 um width, twice and four times the area, raised sample 25 to 14.0 and
15.2 dB, but the 4 um fingers cost 8% of the 4 nA gain at tt and 10% at
ss_cold, and their leakage took the 4 nA gain at ff_hot from 0.63 to
0.06 mV/nA.

Second attempt, the fix: the filter capacitor grows from 17 to 23 units
(22.9 to 31.0 pF), drawn as a fourth column beside the pair. In the rerun
sample 25 reads 14.8 dB, the least of the 30 (14.8 to 24.8 dB), and the
rows read 21.4, 18.7 and 20.6 dB at tt, ss_cold and ff_hot. It costs servo
margin (pm_servo 65.5 degrees at tt against 71.0, at least 57.4 over the
samples) and start-up time (12.4 ms at tt and 14.6 ms at ff_hot, against
11.2 and 14.4).

In the same rerun sample 28's operating point at 4 nA fell back to a
transient one that held vout near ground, while gmin of 1e-12, 1e-14 or
1e-15 reached the working point (vout 6.5 mV from vgn). Fix: the rejection
bench seeds vout and vgn at 0.2 V with a nodeset, which changes no figure
at the three corners by more than 0.001 dB. At every corner the startup
bench powers the nominal die up into that point.

Operating points after the filter grew
--------------------------------------
With the 23-unit filter, two operating points that had converged fell
back to transient ones: the model bench's block run at ss_cold and 4 nA
(gmin 1e-14), and the servo block bench's start-up run at ss_cold, whose
own operating point starts from a supply at 0 V (default gmin). In the
start-up run's transient the servo slews its C_s on about 1 pA, so a
transient operating point is not a settled one. Fix: the block run takes a
gmin of 1e-13 and the servo block bench 1e-14, each checked at the three
corners; with 1e-13 the servo block bench lost its 4 nA operating point at
tt instead. A pivot tolerance of 1e-20 and the KLU solver both converged in
the block run but not in the start-up run. Cause: not proven. A capacitor
does not enter the operating point, but each new unit adds an inner node,
which changes the solver's pivot order; the servo's pA tails leave the
operating point so ill-conditioned that the order decides. The fixes are
bench settings, not a mend of that conditioning, and one failure is left:
``make servo_block`` with every leaf extracted loses one deliberate-mismatch
operating point at 4 nA at tt at every gmin from 1e-11 to 1e-15, which
stands with the crossings in the pending list.

Servo block bench at the 0 C crossings
--------------------------------------
With every leaf extracted, the offset_servo block bench's first operating
point fails at ss_cold, ss_cold_bcs, sf_cold and fs_cold and falls back to
a transient one, which its post refuses. Cause: not found; a gmin from
1e-11 to 1e-15 gives the same failure, and so do nodesets on vout and vgn
(0.2 or 0.3 V) and pd (0.75 V) and a bench without the servo-less copy.
A shunt of 1e14 ohm on every node (rshunt) lets the first operating point
converge, but not those with the deliberate mismatch current. The front
end's own benches converge at ss_cold. Fix: not made; the crossings stand in the pending
list.

Start-up at sf, 70 C and 1.32 V
-------------------------------
The same block bench's nominal start-up from a 100 us supply ramp took
21.2 ms at that crossing, against the startup row's 20 ms (11.5 ms at tt),
and 22.6 ms with the filter capacitor of 23 units.
Cause: not isolated; in every start-up measured here the slow part is the
servo's comparators, which slew on about 1 pA into 8.1 pF. Fix: not made; it stands with the crossings in the
pending list.

Operating points of the stacked cells at 0 C
--------------------------------------------
The candidate for the fast-hot corner (the change note "The hot corner on
sg13_lv") lost its operating point at tt and ss_cold at 0 C in the block
runs and in the carrier and stability benches, and the transient fallback
failed with "timestep too small" as well. Cause: the benches' reltol of
1e-4; the candidate has more than a hundred inner nodes of series stacks
that carry pA, and with ngspice's default tolerance the same decks
converge at tt, ss and ff from 0 to 70 C (the input_mirror block bench on
the schematic), while the carrier figures of the landed circuit read the
same to three digits at either setting. Fix: one set of options for every
bench, gear integration with the default tolerances (signoff/simulator.toml).
Still failing: on the candidate, some operating points at ss_cold (27 of
30 offset samples and the rejection bench on the schematic, every level
but 4 nA of the extracted input_mirror block bench) unless a 1e13 ohm
shunt and a gmin of 1e-13 are added, and the shunt is not usable (next
note).

A node shunt that hides the servo
---------------------------------
With a 1e13 ohm shunt from every node to ground (rshunt) every operating
point of the candidate converged, but the offset over 30 samples at tt
read 3 sigma of -85 to +85 mV, against -23.8 to +23.5 mV for the same
circuit without it. Cause: the shunt draws 0.1 pA from a node at 1 V,
which is of the order of the comparators' branch currents (about 1 pA
with 20-stack tails). Fix: none as an option. Figures of the servo are
taken without the shunt, and the convergence at ss_cold stays open with
the candidate.

One N2 unit against the stacked diode
-------------------------------------
The first filter of the candidate had a single 0.15u/0.13u N2 unit beside
the 40-stack N1 (A2 = 5). Over 30 mismatch samples the servo had to sink
up to 9.8 N1 currents at tt and 20 at ss_cold and 4 nA at 3 sigma, beyond
the trim stage's range. Cause: a single minimum unit has a threshold
sigma near 28 mV, and vout's level follows it. Fix: five N2 units with
A2 = 20 and about 4 pF at vout, which keeps the 4 nA gain; the 3-sigma
need falls to 3.4 and 6.5 N1 currents (four units) and the supply at 4 uA
rises to about 2.5 uA (design review K4).

N1 current at 4 uA above the mirror's row
-----------------------------------------
With P1 twelve units in series (A1 = 1/12) the candidate's N1 current at
4 uA read 10.5 nA at ss_cold, above the 9 nA of input_mirror's own row.
Cause: the law leaves P0 at 126 nA there, against 109 nA at tt. Fix: P1
of fifteen units (A1 = 1/15), 8.2 nA at ss_cold on the schematic; N2 went
to five units to keep A2/A1 near the stack ratio.

Carrier lifted at pd by the leg drive
-------------------------------------
A leg drive of 13 units at 2 nA converged everywhere but lifted the 4 nA
carrier at pd to 1.9 times the input at tt (2.4 times near 6 kHz). Cause:
below the coupling corner the law drives legdrive with about three times
pd's swing, and the coupling units then load pd with a negative
capacitance. Fix: 52 units at 0.5 nA, which puts the coupling corner near
400 Hz; 7 to 9% of the lift remains at 10 kHz.

Servo loop on the stacked filter
--------------------------------
With the landed comparators and a 13-stack trim tail on the candidate's
filter, the servo's margin at 4 nA read 45.6 degrees at tt and 34.8 at
ff_hot, crossing at 30 and 69 Hz against a filter corner of about 37 Hz.
A first redesign with a tracking zero (C_s returned through a PMOS gated
like the trim mirror) and 200-unit comparator tails held 59 and 62
degrees where it converged, but its operating point was found only from
hand-set nodesets and its start-up at ss_cold aborted. Cause: the
comparators' gm at 70 C follows the leakage of the bias diode, 5 to 10
times its tt value. Fix: 20-stack comparator tails, which halve the gm
(pm_servo 61 and 66 degrees at tt and ss_cold, 49 at ff_hot), then a
6-stack trim tail for range with twice the C_s (59, 67 and 48 degrees).
The bias diode still sits below its leakage floor at ff_hot, where the
crossing is 48 Hz at 4 nA and up to 104 Hz at 4 uA.

Candidate start-up beyond 20 ms
-------------------------------
The candidate's start-up bench ends its 22 ms record unsettled at 4 nA
and 4 uA at tt, ss_cold and ff_hot. Cause: the servo's slew. At tt the
supply ramp leaves vout 0.28 V (4 nA) and 0.33 V (4 uA) above vgn, and
the servo walks it down at about 0.6 mV/ms, because its comparators
slew on about 1 pA into twelve C_s units each, twice the landed C_s at
half the landed tail current (the landed servo's slow start over
mismatch, servo_boost, made four times slower). Fix: not made; a servo
whose branch currents sit well above the leakage floor at 70 C, with
its gm reduced by other means than the tail current, is the next
attempt.

Candidate transients at the ambient steps
-----------------------------------------
The function bench (4 nA to 100 nA to 4 uA) and the step bench at tt and
ss_cold stop with "timestep too small" in the bench photodiode's junction
at the steps, on the candidate's schematic with the front end's options.
The landed circuit runs the same benches with the same options. Cause:
narrowed to the NMOS-input buffer. A deck of the step from 4 nA to
100 nA alone stops 5.4 us into the 10 us edge with reltol at 1e-3 or
1e-4, with the bench's junction or without it, while vout rises at
about 0.2 V/us through 0.64 V and no saved node shows anything out of
range; the same deck with the landed PMOS-input buffer runs through, and
both NMOS-input buffers tried (a single 8u/2u pair, and the stacked pair
with either load) stop at the same instant. With the landed buffer the
whole function bench at tt still stops, at the step to 4 uA, and the
start-up bench is still unsettled at 22 ms, so the buffer is not the
only cause. Fix: not made.

Offset servo out of range at ss_cold and ff_hot
-----------------------------------------------
Judged at every corner, the offset misses 40 mV at ss_cold and ff_hot
over 60 samples on the schematic (3 sigma -199 to +225 mV and -97 to
+88 mV, the table in "Longer runs").

Cause, ss_cold: every failing sample has one comparator at a rail, so the
trim pair sends its whole tail one way. The tail is three N1 fingers,
while the single 0.3u/0.13u N1 unit reaches five times the mean N2 unit on
the worst die (seed 21: N1 carries 5.6 nA against 1.8 nA from P1). The
tail also runs at a V_DS near 0.2 V there, since the comparator output
at vdd less the two drops of the degenerated pair leaves no more, so on
that die a finger carries 0.53 nA against 1.67 nA for an N2 unit. The
single-unit trim mirrors add gain errors of 0.4 to 1.5.
With degeneration the range is 4 n U_T times the trim gm, so more range
costs the servo's margin unless the comparators slow down, which costs
start-up.

Cause, ff_hot: vgn sits near 0.1 V, the averager's outputs near 1.05 V,
and the comparators' tails near 1.10 V. Their 0.15u/4u loads leak about
as much at V_SG = 0 as the 10-stack tail gives a branch, so the mirror
diode sits at 10 to 25 mV and its copy in triode. Each comparator then
has little gain and an offset of its own, and the servo's loop gain at
10 mHz is 2.6 at 100 nA against 14 at tt. Both trim devices stay on,
and the single-unit mirrors decide the net trim (gains of 0.5 and 1.14
on the sample at -71 mV, so the trim ran the wrong way).

Attempts, each on the schematic with 60 samples a corner (the offset
bench's extreme samples at tt, ss_cold and ff_hot), the stability bench
and, where named, 30 samples of the servo's margin at tt (``make
servo_mc``, landed 57.5 degrees):

1. Trim tail of six fingers. ss_cold -15 to +236 mV (seed 21 still out of
   range), ff_hot -73 to +63 mV as before, pm_servo 51.8 degrees at tt.
2. Comparator loads of 0.15u/40u (one device each, 0.9 pA at V_SG = 0 at
   70 C), 20-stack comparator tails, eight trim fingers and trim mirrors
   of four fingers a side. Every sample within 30 mV, but 1 to 5 of
   the 60 operating points at ss_cold fail with the front end's options
   and fall back to a transient one. The true point is found from a
   nodeset and lies within 10 mV, so the loss is the solver's; raising
   itl1 or changing gmin, pivtol or abstol only moves which samples fail,
   and any small change to a device moves them again. With six C_s units
   the servo's margin over mismatch fell to 41.6 degrees, with nine to
   57.0. A 0.15u/10u load converges but leaves 21 mV of sigma at ff_hot,
   and loads in series (four 0.15u/10u) lose 37 of 60 points.
3. The same with the landed 10-stack tails and twelve C_s units a
   comparator (16.2 pF). tt -17 to +20 mV and ff_hot -19 to +21 mV, but
   seed 21 at ss_cold reads +399 mV (the eight fingers carry 3.9 nA) and
   3 of 60 ss_cold points fail; start-up 17, 6.2 and 18 ms against 14.1,
   7.8 and 14.8 ms for the landed servo on the schematic.
4. Twelve trim fingers, which bring seed 21 to +18 mV. With 10-stack
   tails and twelve C_s units pm_servo falls to 52.5 degrees at tt; with
   20-stack tails and nine C_s units it is 60.9 (47.3 over mismatch), but
   start-up at tt and ff_hot no longer settles within the 22 ms record,
   and 3 of 60 ss_cold points still fail.

Lowering the averager's output level at ff_hot with 0.15u/10u or
0.3u/10u loads left ff_hot at 18 to 19 mV of sigma, and a trim pair
without degeneration read 33 mV of sigma at ff_hot and lost 10 of 60
ss_cold points. Fix: not made. The range that a single N1 unit asks for
at 3 sigma and the margin and start-up of the servo do not fit together
in this structure at 1.08 V and 0 C. The mismatch itself falls only with
an N1 of several units against a larger N2, which is a change to the
filter pair.
