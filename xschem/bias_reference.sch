v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shared bias of the front end. vbp sits at the V_SG of a 0.5 nA unit finger.} -340 -300 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.
Junction areas are left to the kit: with as=0 the sg13_lv subcircuits compute as, ad, ps and pd from w, ng, z1 and z2.} -340 -260 0 0 0.2 0.2 {}
T {20 unit fingers (0.5u / 2u) on 10 nA.
Every vbp copy uses the same finger
at 0.5 nA each.} 120 -60 0 0 0.2 0.2 {}
T {Same 20 fingers. Puts ibias one V_SG
below vbp_raw to bias M3.} 120 100 0 0 0.2 0.2 {}
T {Filter resistor, 3 unit fingers at the V_SG of M2:
weak-inversion triode, U_T / 1.5 nA = 17 MOhm.
Kept this low because the gate leakage of the vbp
mirrors (50 to 100 pA at 70 C) flows through it.} 420 40 0 0 0.2 0.2 {}
T {About 2 pF to vdd, so vbp tracks the supply.
RC corner near 4 kHz, 9 dB down at 10 kHz.} 780 40 0 0 0.2 0.2 {}
C {iopin.sym} -320 -140 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=ibias}
C {opin.sym} -320 -60 0 0 {name=p3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=2u
w=10u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbp_raw}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vbp_raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2
l=2u
w=10u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vbp_raw}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} -20 160 0 0 {name=l8 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=M3
l=2u
w=1.5u
ng=3
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 50 0 1 {name=l9 lab=vbp_raw}
C {lab_pin.sym} 320 80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 110 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 280 80 0 0 {name=l12 lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 640 80 0 0 {name=C1
model=cap_cmim
w=36e-6
l=36e-6
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 640 50 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 640 110 0 0 {name=l14 lab=vdd}
