v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N1 copy that pulls I_N1 out of the diode stack at vsh.} -340 -260 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.} -340 -220 0 0 0.2 0.2 {}
T {Same unit as N1} 120 -20 0 0 0.2 0.2 {}
C {iopin.sym} -320 -140 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=vgn}
C {iopin.sym} -320 -60 0 0 {name=p3 lab=vsh}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 0 {name=N3
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -30 0 1 {name=l1 lab=vsh}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l4 lab=vgn}
