v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower with its current-source load, the level shift of the bypass law.} -340 -260 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.} -340 -220 0 0 0.2 0.2 {}
C {iopin.sym} -320 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=in}
C {iopin.sym} -320 0 0 0 {name=p5 lab=out}
T {40 bias fingers, 20 nA} 120 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -120 0 0 {name=B
l=2u
w=20u
ng=40
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -150 0 1 {name=lBt lab=vdd}
C {lab_pin.sym} 40 -120 0 1 {name=lBb lab=vdd}
C {lab_pin.sym} 40 -90 0 1 {name=lBs lab=out}
C {lab_pin.sym} 0 -120 0 0 {name=lBg lab=vbp}
T {Four 0.3u/2u fingers, well on its source.
Long enough to stay off the V_GS = 0 leakage at ff 70 C.} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 0 {name=F
l=2u
w=1.2u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -30 0 1 {name=lFt lab=out}
C {lab_pin.sym} 40 0 0 1 {name=lFb lab=out}
C {lab_pin.sym} 40 30 0 1 {name=lFs lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=lFg lab=in}
