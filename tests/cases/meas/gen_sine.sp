sine references for the spectrum tests

* carrier, 0.6 V + 250 mV at 10 kHz
vsig sig 0 sin(0.6 0.25 10k)

* carrier inverted
binv inv 0 v=1.2-v(sig)

* 200 mV with 5 % second and 2 % third harmonic
bdist dist 0 v=0.5+0.2*sin(2*pi*10k*time)+0.01*sin(4*pi*10k*time)+0.004*sin(6*pi*10k*time)

* carrier behind a hierarchical name
xdut sig stage

.subckt stage in
evgn vgn 0 in 0 1
rvgn vgn 0 1meg
.ends

.control
set num_threads=1
* 1 us steps keep the linear interpolation loss below 0.05 %
tran 1u 0.5m 0 1u
write sine_bin.raw v(sig) v(inv) v(dist) v(xdut.vgn)
set filetype=ascii
write sine_asc.raw v(sig) v(inv)
.endc
.end
