v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter diode N1 with its 31.0 pF hold capacitor, the output sink and the 4.1 pF output capacitor.} -340 -400 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, and every device is built from one 0.15u/0.13u unit.} -340 -360 0 0 0.2 0.2 {}
C {iopin.sym} -320 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -320 -200 0 0 {name=p3 lab=vgn}
C {iopin.sym} -320 -160 0 0 {name=p4 lab=vout}
T {Filter diode N1, 40 units in series} 0 -300 0 0 0.2 0.2 {}
T {The stack lifts vgn by about n U_T ln 40,
to 0.19 V at 0.27 nA at ff_hot, so N2
keeps its knee above the output floor.} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -120 0 0 {name=N1_1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -20 0 0 {name=N1_2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 80 0 0 {name=N1_3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 180 0 0 {name=N1_4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 280 0 0 {name=N1_5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 380 0 0 {name=N1_6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 480 0 0 {name=N1_7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 580 0 0 {name=N1_8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 680 0 0 {name=N1_9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 780 0 0 {name=N1_10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -120 0 0 {name=N1_11
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -20 0 0 {name=N1_12
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=N1_13
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 180 0 0 {name=N1_14
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 280 0 0 {name=N1_15
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 380 0 0 {name=N1_16
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 480 0 0 {name=N1_17
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 580 0 0 {name=N1_18
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 680 0 0 {name=N1_19
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 780 0 0 {name=N1_20
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 0 {name=N1_21
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -20 0 0 {name=N1_22
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 80 0 0 {name=N1_23
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 0 {name=N1_24
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 280 0 0 {name=N1_25
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 380 0 0 {name=N1_26
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 480 0 0 {name=N1_27
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 580 0 0 {name=N1_28
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 680 0 0 {name=N1_29
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 780 0 0 {name=N1_30
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=N1_31
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=N1_32
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=N1_33
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=N1_34
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=N1_35
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=N1_36
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=N1_37
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=N1_38
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=N1_39
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=N1_40
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
T {Output sink N2, 5 units} 700 -300 0 0 0.2 0.2 {}
T {The stack's own unit, which sinks 44 to 64
times the stack current over the corners.
Five units give A2 = 20 with P2.} 700 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -120 0 0 {name=N2
l=0.13u
w=0.75u
ng=5
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
T {Fast charge N4 and fast pull-down N6,
10 units in series each} 1000 -300 0 0 0.2 0.2 {}
T {One unit leaks 157 pA at V_GS = 0 at ff
and 70 C, half the N1 current at 4 nA.
Ten in series leak about 13 pA.} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -120 0 0 {name=N4_1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -120 0 0 {name=N6_1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -20 0 0 {name=N4_2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -20 0 0 {name=N6_2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 80 0 0 {name=N4_3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 80 0 0 {name=N6_3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 180 0 0 {name=N4_4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 180 0 0 {name=N6_4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 280 0 0 {name=N4_5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 280 0 0 {name=N6_5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 380 0 0 {name=N4_6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 380 0 0 {name=N6_6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 480 0 0 {name=N4_7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 480 0 0 {name=N6_7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 580 0 0 {name=N4_8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 580 0 0 {name=N6_8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 680 0 0 {name=N4_9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 680 0 0 {name=N6_9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 780 0 0 {name=N4_10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 780 0 0 {name=N6_10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
T {Filter capacitor C1 to C23, 31.0 pF} 0 960 0 0 0.2 0.2 {}
T {Split into 23 units of 30 x 30 um because
rule MIM.g limits the area of a single MIM.
Sized for the 4 uA rejection of a 3-sigma die,
whose law mismatch doubles the current of P1.} 0 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 1100 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 160 1100 0 0 {name=C2
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 20 1070 160 1070 {lab=vgn}
N 20 1130 160 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=C3
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 160 1070 300 1070 {lab=vgn}
N 160 1130 300 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 1100 0 0 {name=C4
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 300 1070 440 1070 {lab=vgn}
N 300 1130 440 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 1100 0 0 {name=C5
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 440 1070 580 1070 {lab=vgn}
N 440 1130 580 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1100 0 0 {name=C6
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 580 1070 720 1070 {lab=vgn}
N 580 1130 720 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 1100 0 0 {name=C7
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 720 1070 860 1070 {lab=vgn}
N 720 1130 860 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=C8
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 860 1070 1000 1070 {lab=vgn}
N 860 1130 1000 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 1260 0 0 {name=C9
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 160 1260 0 0 {name=C10
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 20 1230 160 1230 {lab=vgn}
N 20 1290 160 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1260 0 0 {name=C11
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 160 1230 300 1230 {lab=vgn}
N 160 1290 300 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 1260 0 0 {name=C12
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 300 1230 440 1230 {lab=vgn}
N 300 1290 440 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 1260 0 0 {name=C13
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 440 1230 580 1230 {lab=vgn}
N 440 1290 580 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1260 0 0 {name=C14
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 580 1230 720 1230 {lab=vgn}
N 580 1290 720 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 1260 0 0 {name=C15
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 720 1230 860 1230 {lab=vgn}
N 720 1290 860 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1260 0 0 {name=C16
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 860 1230 1000 1230 {lab=vgn}
N 860 1290 1000 1290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 1420 0 0 {name=C17
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 160 1420 0 0 {name=C18
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 20 1390 160 1390 {lab=vgn}
N 20 1450 160 1450 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1420 0 0 {name=C19
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 160 1390 300 1390 {lab=vgn}
N 160 1450 300 1450 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 1420 0 0 {name=C20
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 300 1390 440 1390 {lab=vgn}
N 300 1450 440 1450 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 1420 0 0 {name=C21
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 440 1390 580 1390 {lab=vgn}
N 440 1450 580 1450 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1420 0 0 {name=C22
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 580 1390 720 1390 {lab=vgn}
N 580 1450 720 1450 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 1420 0 0 {name=C23
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 720 1390 860 1390 {lab=vgn}
N 720 1450 860 1450 {lab=vss}
T {Output capacitor CO1 to CO3, 4.1 pF} 1300 960 0 0 0.2 0.2 {}
T {Sets the 4 nA gain with A2 = 20.
Keep its wiring short, because every
femtofarad on vout scales that gain.} 1300 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1100 0 0 {name=CO1
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 1460 1100 0 0 {name=CO2
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 1320 1070 1460 1070 {lab=vout}
N 1320 1130 1460 1130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1100 0 0 {name=CO3
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N 1460 1070 1600 1070 {lab=vout}
N 1460 1130 1600 1130 {lab=vss}
C {lab_pin.sym} 40 -150 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} 40 -120 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 40 -90 0 1 {name=l3 lab=n1_1}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=vgn}
C {lab_pin.sym} 40 -50 0 1 {name=l5 lab=n1_1}
C {lab_pin.sym} 40 -20 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 40 10 0 1 {name=l7 lab=n1_2}
C {lab_pin.sym} 0 -20 0 0 {name=l8 lab=vgn}
C {lab_pin.sym} 40 50 0 1 {name=l9 lab=n1_2}
C {lab_pin.sym} 40 80 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 40 110 0 1 {name=l11 lab=n1_3}
C {lab_pin.sym} 0 80 0 0 {name=l12 lab=vgn}
C {lab_pin.sym} 40 150 0 1 {name=l13 lab=n1_3}
C {lab_pin.sym} 40 180 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 40 210 0 1 {name=l15 lab=n1_4}
C {lab_pin.sym} 0 180 0 0 {name=l16 lab=vgn}
C {lab_pin.sym} 40 250 0 1 {name=l17 lab=n1_4}
C {lab_pin.sym} 40 280 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 40 310 0 1 {name=l19 lab=n1_5}
C {lab_pin.sym} 0 280 0 0 {name=l20 lab=vgn}
C {lab_pin.sym} 40 350 0 1 {name=l21 lab=n1_5}
C {lab_pin.sym} 40 380 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 40 410 0 1 {name=l23 lab=n1_6}
C {lab_pin.sym} 0 380 0 0 {name=l24 lab=vgn}
C {lab_pin.sym} 40 450 0 1 {name=l25 lab=n1_6}
C {lab_pin.sym} 40 480 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 40 510 0 1 {name=l27 lab=n1_7}
C {lab_pin.sym} 0 480 0 0 {name=l28 lab=vgn}
C {lab_pin.sym} 40 550 0 1 {name=l29 lab=n1_7}
C {lab_pin.sym} 40 580 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 40 610 0 1 {name=l31 lab=n1_8}
C {lab_pin.sym} 0 580 0 0 {name=l32 lab=vgn}
C {lab_pin.sym} 40 650 0 1 {name=l33 lab=n1_8}
C {lab_pin.sym} 40 680 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 40 710 0 1 {name=l35 lab=n1_9}
C {lab_pin.sym} 0 680 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} 40 750 0 1 {name=l37 lab=n1_9}
C {lab_pin.sym} 40 780 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 40 810 0 1 {name=l39 lab=n1_10}
C {lab_pin.sym} 0 780 0 0 {name=l40 lab=vgn}
C {lab_pin.sym} 200 -150 0 1 {name=l41 lab=n1_10}
C {lab_pin.sym} 200 -120 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 200 -90 0 1 {name=l43 lab=n1_11}
C {lab_pin.sym} 160 -120 0 0 {name=l44 lab=vgn}
C {lab_pin.sym} 200 -50 0 1 {name=l45 lab=n1_11}
C {lab_pin.sym} 200 -20 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 200 10 0 1 {name=l47 lab=n1_12}
C {lab_pin.sym} 160 -20 0 0 {name=l48 lab=vgn}
C {lab_pin.sym} 200 50 0 1 {name=l49 lab=n1_12}
C {lab_pin.sym} 200 80 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 200 110 0 1 {name=l51 lab=n1_13}
C {lab_pin.sym} 160 80 0 0 {name=l52 lab=vgn}
C {lab_pin.sym} 200 150 0 1 {name=l53 lab=n1_13}
C {lab_pin.sym} 200 180 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 200 210 0 1 {name=l55 lab=n1_14}
C {lab_pin.sym} 160 180 0 0 {name=l56 lab=vgn}
C {lab_pin.sym} 200 250 0 1 {name=l57 lab=n1_14}
C {lab_pin.sym} 200 280 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 200 310 0 1 {name=l59 lab=n1_15}
C {lab_pin.sym} 160 280 0 0 {name=l60 lab=vgn}
C {lab_pin.sym} 200 350 0 1 {name=l61 lab=n1_15}
C {lab_pin.sym} 200 380 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 200 410 0 1 {name=l63 lab=n1_16}
C {lab_pin.sym} 160 380 0 0 {name=l64 lab=vgn}
C {lab_pin.sym} 200 450 0 1 {name=l65 lab=n1_16}
C {lab_pin.sym} 200 480 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 200 510 0 1 {name=l67 lab=n1_17}
C {lab_pin.sym} 160 480 0 0 {name=l68 lab=vgn}
C {lab_pin.sym} 200 550 0 1 {name=l69 lab=n1_17}
C {lab_pin.sym} 200 580 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 200 610 0 1 {name=l71 lab=n1_18}
C {lab_pin.sym} 160 580 0 0 {name=l72 lab=vgn}
C {lab_pin.sym} 200 650 0 1 {name=l73 lab=n1_18}
C {lab_pin.sym} 200 680 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 200 710 0 1 {name=l75 lab=n1_19}
C {lab_pin.sym} 160 680 0 0 {name=l76 lab=vgn}
C {lab_pin.sym} 200 750 0 1 {name=l77 lab=n1_19}
C {lab_pin.sym} 200 780 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 200 810 0 1 {name=l79 lab=n1_20}
C {lab_pin.sym} 160 780 0 0 {name=l80 lab=vgn}
C {lab_pin.sym} 360 -150 0 1 {name=l81 lab=n1_20}
C {lab_pin.sym} 360 -120 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 360 -90 0 1 {name=l83 lab=n1_21}
C {lab_pin.sym} 320 -120 0 0 {name=l84 lab=vgn}
C {lab_pin.sym} 360 -50 0 1 {name=l85 lab=n1_21}
C {lab_pin.sym} 360 -20 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 360 10 0 1 {name=l87 lab=n1_22}
C {lab_pin.sym} 320 -20 0 0 {name=l88 lab=vgn}
C {lab_pin.sym} 360 50 0 1 {name=l89 lab=n1_22}
C {lab_pin.sym} 360 80 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 360 110 0 1 {name=l91 lab=n1_23}
C {lab_pin.sym} 320 80 0 0 {name=l92 lab=vgn}
C {lab_pin.sym} 360 150 0 1 {name=l93 lab=n1_23}
C {lab_pin.sym} 360 180 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 360 210 0 1 {name=l95 lab=n1_24}
C {lab_pin.sym} 320 180 0 0 {name=l96 lab=vgn}
C {lab_pin.sym} 360 250 0 1 {name=l97 lab=n1_24}
C {lab_pin.sym} 360 280 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 360 310 0 1 {name=l99 lab=n1_25}
C {lab_pin.sym} 320 280 0 0 {name=l100 lab=vgn}
C {lab_pin.sym} 360 350 0 1 {name=l101 lab=n1_25}
C {lab_pin.sym} 360 380 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 360 410 0 1 {name=l103 lab=n1_26}
C {lab_pin.sym} 320 380 0 0 {name=l104 lab=vgn}
C {lab_pin.sym} 360 450 0 1 {name=l105 lab=n1_26}
C {lab_pin.sym} 360 480 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 360 510 0 1 {name=l107 lab=n1_27}
C {lab_pin.sym} 320 480 0 0 {name=l108 lab=vgn}
C {lab_pin.sym} 360 550 0 1 {name=l109 lab=n1_27}
C {lab_pin.sym} 360 580 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 360 610 0 1 {name=l111 lab=n1_28}
C {lab_pin.sym} 320 580 0 0 {name=l112 lab=vgn}
C {lab_pin.sym} 360 650 0 1 {name=l113 lab=n1_28}
C {lab_pin.sym} 360 680 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 360 710 0 1 {name=l115 lab=n1_29}
C {lab_pin.sym} 320 680 0 0 {name=l116 lab=vgn}
C {lab_pin.sym} 360 750 0 1 {name=l117 lab=n1_29}
C {lab_pin.sym} 360 780 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 360 810 0 1 {name=l119 lab=n1_30}
C {lab_pin.sym} 320 780 0 0 {name=l120 lab=vgn}
C {lab_pin.sym} 520 -150 0 1 {name=l121 lab=n1_30}
C {lab_pin.sym} 520 -120 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 520 -90 0 1 {name=l123 lab=n1_31}
C {lab_pin.sym} 480 -120 0 0 {name=l124 lab=vgn}
C {lab_pin.sym} 520 -50 0 1 {name=l125 lab=n1_31}
C {lab_pin.sym} 520 -20 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 520 10 0 1 {name=l127 lab=n1_32}
C {lab_pin.sym} 480 -20 0 0 {name=l128 lab=vgn}
C {lab_pin.sym} 520 50 0 1 {name=l129 lab=n1_32}
C {lab_pin.sym} 520 80 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 520 110 0 1 {name=l131 lab=n1_33}
C {lab_pin.sym} 480 80 0 0 {name=l132 lab=vgn}
C {lab_pin.sym} 520 150 0 1 {name=l133 lab=n1_33}
C {lab_pin.sym} 520 180 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 520 210 0 1 {name=l135 lab=n1_34}
C {lab_pin.sym} 480 180 0 0 {name=l136 lab=vgn}
C {lab_pin.sym} 520 250 0 1 {name=l137 lab=n1_34}
C {lab_pin.sym} 520 280 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 520 310 0 1 {name=l139 lab=n1_35}
C {lab_pin.sym} 480 280 0 0 {name=l140 lab=vgn}
C {lab_pin.sym} 520 350 0 1 {name=l141 lab=n1_35}
C {lab_pin.sym} 520 380 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 520 410 0 1 {name=l143 lab=n1_36}
C {lab_pin.sym} 480 380 0 0 {name=l144 lab=vgn}
C {lab_pin.sym} 520 450 0 1 {name=l145 lab=n1_36}
C {lab_pin.sym} 520 480 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 520 510 0 1 {name=l147 lab=n1_37}
C {lab_pin.sym} 480 480 0 0 {name=l148 lab=vgn}
C {lab_pin.sym} 520 550 0 1 {name=l149 lab=n1_37}
C {lab_pin.sym} 520 580 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 520 610 0 1 {name=l151 lab=n1_38}
C {lab_pin.sym} 480 580 0 0 {name=l152 lab=vgn}
C {lab_pin.sym} 520 650 0 1 {name=l153 lab=n1_38}
C {lab_pin.sym} 520 680 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 520 710 0 1 {name=l155 lab=n1_39}
C {lab_pin.sym} 480 680 0 0 {name=l156 lab=vgn}
C {lab_pin.sym} 520 750 0 1 {name=l157 lab=n1_39}
C {lab_pin.sym} 520 780 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 520 810 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 480 780 0 0 {name=l160 lab=vgn}
C {lab_pin.sym} 740 -150 0 1 {name=l161 lab=vout}
C {lab_pin.sym} 740 -120 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 740 -90 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 700 -120 0 0 {name=l164 lab=vgn}
C {lab_pin.sym} 1040 -150 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1040 -120 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1040 -90 0 1 {name=l167 lab=n4_1}
C {lab_pin.sym} 1000 -120 0 0 {name=l168 lab=vout}
C {lab_pin.sym} 1200 -150 0 1 {name=l169 lab=vgn}
C {lab_pin.sym} 1200 -120 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1200 -90 0 1 {name=l171 lab=n6_1}
C {lab_pin.sym} 1160 -120 0 0 {name=l172 lab=vgn}
C {lab_pin.sym} 1040 -50 0 1 {name=l173 lab=n4_1}
C {lab_pin.sym} 1040 -20 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1040 10 0 1 {name=l175 lab=n4_2}
C {lab_pin.sym} 1000 -20 0 0 {name=l176 lab=vout}
C {lab_pin.sym} 1200 -50 0 1 {name=l177 lab=n6_1}
C {lab_pin.sym} 1200 -20 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1200 10 0 1 {name=l179 lab=n6_2}
C {lab_pin.sym} 1160 -20 0 0 {name=l180 lab=vgn}
C {lab_pin.sym} 1040 50 0 1 {name=l181 lab=n4_2}
C {lab_pin.sym} 1040 80 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1040 110 0 1 {name=l183 lab=n4_3}
C {lab_pin.sym} 1000 80 0 0 {name=l184 lab=vout}
C {lab_pin.sym} 1200 50 0 1 {name=l185 lab=n6_2}
C {lab_pin.sym} 1200 80 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1200 110 0 1 {name=l187 lab=n6_3}
C {lab_pin.sym} 1160 80 0 0 {name=l188 lab=vgn}
C {lab_pin.sym} 1040 150 0 1 {name=l189 lab=n4_3}
C {lab_pin.sym} 1040 180 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1040 210 0 1 {name=l191 lab=n4_4}
C {lab_pin.sym} 1000 180 0 0 {name=l192 lab=vout}
C {lab_pin.sym} 1200 150 0 1 {name=l193 lab=n6_3}
C {lab_pin.sym} 1200 180 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1200 210 0 1 {name=l195 lab=n6_4}
C {lab_pin.sym} 1160 180 0 0 {name=l196 lab=vgn}
C {lab_pin.sym} 1040 250 0 1 {name=l197 lab=n4_4}
C {lab_pin.sym} 1040 280 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1040 310 0 1 {name=l199 lab=n4_5}
C {lab_pin.sym} 1000 280 0 0 {name=l200 lab=vout}
C {lab_pin.sym} 1200 250 0 1 {name=l201 lab=n6_4}
C {lab_pin.sym} 1200 280 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1200 310 0 1 {name=l203 lab=n6_5}
C {lab_pin.sym} 1160 280 0 0 {name=l204 lab=vgn}
C {lab_pin.sym} 1040 350 0 1 {name=l205 lab=n4_5}
C {lab_pin.sym} 1040 380 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1040 410 0 1 {name=l207 lab=n4_6}
C {lab_pin.sym} 1000 380 0 0 {name=l208 lab=vout}
C {lab_pin.sym} 1200 350 0 1 {name=l209 lab=n6_5}
C {lab_pin.sym} 1200 380 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1200 410 0 1 {name=l211 lab=n6_6}
C {lab_pin.sym} 1160 380 0 0 {name=l212 lab=vgn}
C {lab_pin.sym} 1040 450 0 1 {name=l213 lab=n4_6}
C {lab_pin.sym} 1040 480 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1040 510 0 1 {name=l215 lab=n4_7}
C {lab_pin.sym} 1000 480 0 0 {name=l216 lab=vout}
C {lab_pin.sym} 1200 450 0 1 {name=l217 lab=n6_6}
C {lab_pin.sym} 1200 480 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1200 510 0 1 {name=l219 lab=n6_7}
C {lab_pin.sym} 1160 480 0 0 {name=l220 lab=vgn}
C {lab_pin.sym} 1040 550 0 1 {name=l221 lab=n4_7}
C {lab_pin.sym} 1040 580 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1040 610 0 1 {name=l223 lab=n4_8}
C {lab_pin.sym} 1000 580 0 0 {name=l224 lab=vout}
C {lab_pin.sym} 1200 550 0 1 {name=l225 lab=n6_7}
C {lab_pin.sym} 1200 580 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1200 610 0 1 {name=l227 lab=n6_8}
C {lab_pin.sym} 1160 580 0 0 {name=l228 lab=vgn}
C {lab_pin.sym} 1040 650 0 1 {name=l229 lab=n4_8}
C {lab_pin.sym} 1040 680 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1040 710 0 1 {name=l231 lab=n4_9}
C {lab_pin.sym} 1000 680 0 0 {name=l232 lab=vout}
C {lab_pin.sym} 1200 650 0 1 {name=l233 lab=n6_8}
C {lab_pin.sym} 1200 680 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1200 710 0 1 {name=l235 lab=n6_9}
C {lab_pin.sym} 1160 680 0 0 {name=l236 lab=vgn}
C {lab_pin.sym} 1040 750 0 1 {name=l237 lab=n4_9}
C {lab_pin.sym} 1040 780 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1040 810 0 1 {name=l239 lab=vgn}
C {lab_pin.sym} 1000 780 0 0 {name=l240 lab=vout}
C {lab_pin.sym} 1200 750 0 1 {name=l241 lab=n6_9}
C {lab_pin.sym} 1200 780 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1200 810 0 1 {name=l243 lab=vout}
C {lab_pin.sym} 1160 780 0 0 {name=l244 lab=vgn}
C {lab_pin.sym} 20 1070 0 0 {name=l245 lab=vgn}
C {lab_pin.sym} 20 1130 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 20 1230 0 0 {name=l247 lab=vgn}
C {lab_pin.sym} 20 1290 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 20 1390 0 0 {name=l249 lab=vgn}
C {lab_pin.sym} 20 1450 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1320 1070 0 0 {name=l251 lab=vout}
C {lab_pin.sym} 1320 1130 0 0 {name=l252 lab=vss}
