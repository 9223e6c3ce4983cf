v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain 5T buffer into the 1 pF sampling load.} -340 -420 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.
Junction areas are left to the kit: with as=0 the sg13_lv subcircuits compute as, ad, ps and pd from w, ng, z1 and z2.} -340 -380 0 0 0.2 0.2 {}
T {100 unit fingers from vbp = 50 nA.
GBW 115 to 145 kHz into 1 pF,
slew near 50 mV/us.} 340 -260 0 0 0.2 0.2 {}
T {Pair in its own well, tied to tail, so the
top of the input range clears 0.7 V at 1.08 V.
1 um fingers at W/L 16: deep weak inversion,
gm close to I / (n U_T).} 440 -140 0 0 0.2 0.2 {}
T {l=4u for V_A: DC gain 36 to 42.
One 1 um finger keeps the mirror
pole far above the GBW.} 440 20 0 0 0.2 0.2 {}
C {iopin.sym} -320 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vp}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=vn}
C {opin.sym} -320 -160 0 0 {name=p4 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M1
l=2u
w=50u
ng=100
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -240 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -210 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 180 -240 0 0 {name=l4 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=M2
l=0.5u
w=8u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 120 -150 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 120 -120 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 120 -90 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} 80 -120 0 0 {name=l8 lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -120 0 1 {name=M3
l=0.5u
w=8u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 -150 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 320 -120 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 320 -90 0 0 {name=l11 lab=out}
C {lab_pin.sym} 360 -120 0 1 {name=l12 lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M4
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 120 10 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 120 40 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 120 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 40 0 0 {name=l16 lab=mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 40 0 1 {name=M5
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 10 0 0 {name=l17 lab=out}
C {lab_pin.sym} 320 40 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 320 70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 360 40 0 1 {name=l20 lab=mirror}
