small RC records for the raw file reader tests

* one pole at 1.59 kHz
v1 a 0 dc 0 ac 1 sin(0 1 1k)
r1 a b 1k
c1 b 0 100n

.control
set num_threads=1
tran 50u 1m 0 50u
write small_bin.raw v(a) v(b)
write mixed_bin.raw v(a) v(b)
set filetype=ascii
write small_asc.raw v(a) v(b)
write mixed_asc.raw v(a) v(b)

* AC plot appended behind the transient one
ac dec 5 1k 1meg
set appendwrite
write mixed_asc.raw v(b)
set filetype=binary
write mixed_bin.raw v(b)
.endc
.end
