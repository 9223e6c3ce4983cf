* bench photodiode: 0.5 pF, dark current, shot noise
* Port light carries the photocurrent as a voltage, 1 V per uA, so that
* benches can shape it with any source. ishot is the DC current whose shot
* noise the .noise and transient sources carry (photocurrent plus dark).
.subckt photodiode k a light ishot=4n tstep=5u
cj k a 0.5p
dj a k dpd
bdark k a i = 10p * pow(2, (temper - 27) / 10)
bph k a i = v(light) * 1u

* shot noise for .noise: a resistor of 2 kT/(q I) has current noise 2 q I.
* Its value follows absolute temperature through tc1, so the noise stays 2 q I.
vsn nn a dc 0
rsn nn a r = {2 * 1.380649e-23 * 300.15 / 1.602177e-19 / ishot} tc1 = {1 / 300.15}
fsn k a vsn 1

* shot noise for transients, seeded through the run's seed. Each value is
* held for tstep, so its density is 2 q I times sinc^2(f tstep): with 5 us
* it is 0.8% low at the 10 kHz carrier and 7% low at its third harmonic. A
* shorter hold puts a breakpoint every tstep and slows every transient.
itr k a dc 0 trrandom(2 {tstep} 0 {sqrt(1.602177e-19 * ishot / tstep)} 0)
.model dpd d is=1e-18 cjo=0 n=1
.ends
