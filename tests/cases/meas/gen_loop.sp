loop gains for the phase margin tests

.param pi={4*atan(1)}
.param f2=100k f1={2*f2/3}

vin in 0 dc 0 ac 1

* DC gain 0.5, one pole at 10 kHz
ehalf half 0 in 0 0.5
rhalf half l_half 1k
chalf l_half 0 {1/(2*pi*1k*10k)}

* integrator reaching 1 at f1 = 2 f2 / 3 and a pole at f2, which puts the
* crossing at f2 tan(30 deg) with exactly 60 deg of margin
gint 0 int in 0 {2*pi*f1*1n}
cint int 0 1n
* DC path for the operating point, its pole sits near 0.2 uHz
rint int 0 1e15
esixty sixty 0 int 0 1
rsixty sixty l_sixty 1k
csixty l_sixty 0 {1/(2*pi*1k*f2)}

* gain 10 between 100 Hz and 100 kHz, crossing 1 twice
cband in band 100n
rband band 0 {1/(2*pi*100*100n)}
eband gain 0 band 0 10
rband2 gain l_band 1k
cband2 l_band 0 {1/(2*pi*1k*100k)}

.control
set num_threads=1
ac dec 40 1 100meg
write loop_ac.raw v(l_half) v(l_sixty) v(l_band)
.endc
.end
