* sweep: the 20% carrier at about three ambient levels a decade, 4 nA to 20 uA
.include spice/front_end.spice
.include benches/photodiode.spice

.param idc=4n

* supply, reference and load
vsupply vsrc 0 dc {vdd}
rsupply vsrc vdd 10
cdecouple vdd 0 100p
iref ibias 0 10n
rref ibias 0 10g
cref ibias 0 1p
cload out 0 1p

* photocurrent in volts, 1 V per uA, 20% carrier
vlight light 0 dc {idc * 1e6} sin({idc * 1e6} {0.2 * idc * 1e6} 10k)
xpd pd 0 light photodiode ishot={idc}

xdut vdd 0 pd ibias out front_end

.control
save v(out) v(xdut.vout) v(xdut.vgn)

* levels in the order of tcl/post/sweep.tcl
let index = 0
foreach level 4e-9 1e-8 2e-8 4e-8 1e-7 2e-7 4e-7 1e-6 2e-6 4e-6 1e-5 2e-5
  let index = index + 1
  alterparam idc = $level
  reset
  op
  tran 1u 4m 0 1u
  set name = sweep{$&index}.raw
  write $name v(out) v(xdut.vout) v(xdut.vgn)
  destroy all
end
.endc
.end
