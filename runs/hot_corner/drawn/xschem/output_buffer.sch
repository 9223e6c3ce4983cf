v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain 5T buffer with an NMOS pair, into the 1 pF sampling load.} -340 -420 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.
Junction areas are left to the kit: with as=0 the sg13_lv subcircuits compute as, ad, ps and pd from w, ng, z1 and z2.} -340 -380 0 0 0.2 0.2 {}
C {iopin.sym} -320 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vp}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=vn}
C {opin.sym} -320 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=vbp}
T {8 fingers from vbp, 4 nA} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=PB
l=2u
w=4u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 -290 0 1 {name=lPBt lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=lPBb lab=vdd}
C {lab_pin.sym} 20 -230 0 1 {name=lPBs lab=bias}
C {lab_pin.sym} -20 -260 0 0 {name=lPBg lab=vbp}
T {Diode of four min-length units in series.
A long NMOS diode sits at V_GS near 0 at ff 70 C.} 40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=NB1
l=0.13u
w=0.6u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 -130 0 1 {name=lNB1t lab=bias}
C {lab_pin.sym} 20 -100 0 1 {name=lNB1b lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=lNB1s lab=nb1}
C {lab_pin.sym} -20 -100 0 0 {name=lNB1g lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NB2
l=0.13u
w=0.6u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 -30 0 1 {name=lNB2t lab=nb1}
C {lab_pin.sym} 20 0 0 1 {name=lNB2b lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=lNB2s lab=nb2}
C {lab_pin.sym} -20 0 0 0 {name=lNB2g lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=NB3
l=0.13u
w=0.6u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 70 0 1 {name=lNB3t lab=nb2}
C {lab_pin.sym} 20 100 0 1 {name=lNB3b lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=lNB3s lab=nb3}
C {lab_pin.sym} -20 100 0 0 {name=lNB3g lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NB4
l=0.13u
w=0.6u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 170 0 1 {name=lNB4t lab=nb3}
C {lab_pin.sym} 20 200 0 1 {name=lNB4b lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=lNB4s lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=lNB4g lab=bias}
T {Tail, 13 times the diode (52 nA).
GBW above 100 kHz at the window's bottom.} 240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=NT1
l=0.13u
w=7.8u
ng=26
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 220 -130 0 1 {name=lNT1t lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=lNT1b lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=lNT1s lab=nt1}
C {lab_pin.sym} 180 -100 0 0 {name=lNT1g lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=NT2
l=0.13u
w=7.8u
ng=26
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 220 -30 0 1 {name=lNT2t lab=nt1}
C {lab_pin.sym} 220 0 0 1 {name=lNT2b lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=lNT2s lab=nt2}
C {lab_pin.sym} 180 0 0 0 {name=lNT2g lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=NT3
l=0.13u
w=7.8u
ng=26
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 220 70 0 1 {name=lNT3t lab=nt2}
C {lab_pin.sym} 220 100 0 1 {name=lNT3b lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=lNT3s lab=nt3}
C {lab_pin.sym} 180 100 0 0 {name=lNT3g lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=NT4
l=0.13u
w=7.8u
ng=26
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 220 170 0 1 {name=lNT4t lab=nt3}
C {lab_pin.sym} 220 200 0 1 {name=lNT4b lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=lNT4s lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=lNT4g lab=bias}
T {Pair of two 8u/2u in series per side.
Low V_GS at ff 70 C leaves the tail 83 mV at 0.12 V.
The lower device sits at a small V_DS, which halves
the pull of XN1A's drain on out - in at ff_hot.} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=N1A
l=2u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 420 -70 0 1 {name=lN1At lab=mirror}
C {lab_pin.sym} 420 -40 0 1 {name=lN1Ab lab=vss}
C {lab_pin.sym} 420 -10 0 1 {name=lN1As lab=pair1}
C {lab_pin.sym} 380 -40 0 0 {name=lN1Ag lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=N1B
l=2u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 420 30 0 1 {name=lN1Bt lab=pair1}
C {lab_pin.sym} 420 60 0 1 {name=lN1Bb lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=lN1Bs lab=tail}
C {lab_pin.sym} 380 60 0 0 {name=lN1Bg lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=N2A
l=2u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 620 -70 0 1 {name=lN2At lab=out}
C {lab_pin.sym} 620 -40 0 1 {name=lN2Ab lab=vss}
C {lab_pin.sym} 620 -10 0 1 {name=lN2As lab=pair2}
C {lab_pin.sym} 580 -40 0 0 {name=lN2Ag lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=N2B
l=2u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 620 30 0 1 {name=lN2Bt lab=pair2}
C {lab_pin.sym} 620 60 0 1 {name=lN2Bb lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=lN2Bs lab=tail}
C {lab_pin.sym} 580 60 0 0 {name=lN2Bg lab=vn}
T {V_SG 0.33 V at ss 0 C leaves the pair
0.17 V at a 0.86 V input.} 440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=P1
l=1u
w=16u
ng=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 420 -290 0 1 {name=lP1t lab=vdd}
C {lab_pin.sym} 420 -260 0 1 {name=lP1b lab=vdd}
C {lab_pin.sym} 420 -230 0 1 {name=lP1s lab=mirror}
C {lab_pin.sym} 380 -260 0 0 {name=lP1g lab=mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=P2
l=1u
w=16u
ng=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 620 -290 0 1 {name=lP2t lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=lP2b lab=vdd}
C {lab_pin.sym} 620 -230 0 1 {name=lP2s lab=out}
C {lab_pin.sym} 580 -260 0 0 {name=lP2g lab=mirror}
