batch run of the small RC record for the raw file reader tests

* ngspice -b -r pads the No. Points: field
v1 a 0 dc 0 ac 1 sin(0 1 1k)
r1 a b 1k
c1 b 0 100n

.tran 50u 1m 0 50u
.end
