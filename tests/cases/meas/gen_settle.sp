carrier on a settling level for the settling tests

* 75 mV carrier at 10 kHz
vcar car 0 sin(0 75m 10k)

* level ramps until 1.03 ms, then holds at 0.7 V
vramp ramp 0 pwl(0 0.2 1.03m 0.7)
blevel level 0 v=v(ramp)+v(car)

* drift ramps over the whole record
vdr dr 0 pwl(0 0.2 2m 0.7)
bdrift drift 0 v=v(dr)+v(car)

.control
set num_threads=1
tran 2u 2m 0 2u
write settle.raw v(level) v(drift)
.endc
.end
