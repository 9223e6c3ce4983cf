v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter diode N1 with its 31.0 pF hold capacitor and the output sink.} -340 -360 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.} -340 -320 0 0 0.2 0.2 {}
T {Filter diode, one unit} 0 60 0 0 0.2 0.2 {}
T {Minimum length keeps
the threshold high.} 0 90 0 0 0.2 0.2 {}
T {Output sink, 13 units} 280 60 0 0 0.2 0.2 {}
T {Matches the 13 fingers of P2.
Minimum length gives V_A
near 0.55 V.} 280 90 0 0 0.2 0.2 {}
T {Fast charge of vgn} 560 60 0 0 0.2 0.2 {}
T {Conducts while vout is high.
Minimum size keeps its
leakage near 1 pA.} 560 90 0 0 0.2 0.2 {}
T {Filter capacitor, 31.0 pF} 0 680 0 0 0.2 0.2 {}
T {Split into 23 units of 30 x 30 um because
rule MIM.g limits the area of a single MIM.
Sized for the 4 uA rejection of a 3-sigma die,
whose law mismatch doubles the current of P1.} 0 710 0 0 0.2 0.2 {}
T {Output floor, 96 fF} 1480 60 0 0 0.2 0.2 {}
T {About 130 fF on vout with
devices and wiring.} 1480 90 0 0 0.2 0.2 {}
N 20 270 160 270 {lab=vgn}
N 20 330 160 330 {lab=vss}
N 160 270 300 270 {lab=vgn}
N 160 330 300 330 {lab=vss}
N 300 270 440 270 {lab=vgn}
N 300 330 440 330 {lab=vss}
N 440 270 580 270 {lab=vgn}
N 440 330 580 330 {lab=vss}
N 580 270 720 270 {lab=vgn}
N 580 330 720 330 {lab=vss}
N 720 270 860 270 {lab=vgn}
N 720 330 860 330 {lab=vss}
N 860 270 1000 270 {lab=vgn}
N 860 330 1000 330 {lab=vss}
N 1000 270 1140 270 {lab=vgn}
N 1000 330 1140 330 {lab=vss}
N 20 430 160 430 {lab=vgn}
N 20 490 160 490 {lab=vss}
N 160 430 300 430 {lab=vgn}
N 160 490 300 490 {lab=vss}
N 300 430 440 430 {lab=vgn}
N 300 490 440 490 {lab=vss}
N 440 430 580 430 {lab=vgn}
N 440 490 580 490 {lab=vss}
N 580 430 720 430 {lab=vgn}
N 580 490 720 490 {lab=vss}
N 720 430 860 430 {lab=vgn}
N 720 490 860 490 {lab=vss}
N 860 430 1000 430 {lab=vgn}
N 860 490 1000 490 {lab=vss}
C {iopin.sym} -320 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -320 -160 0 0 {name=p3 lab=vgn}
C {iopin.sym} -320 -120 0 0 {name=p4 lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 0 {name=N1
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -30 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l4 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=N2
l=0.13u
w=3.9u
ng=13
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vout}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=N4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 600 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 600 30 0 1 {name=l11 lab=vgn}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 20 300 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=vgn}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 300 0 0 {name=C2
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C3
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 440 300 0 0 {name=C4
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=C5
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=C6
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 860 300 0 0 {name=C7
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C8
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 1140 300 0 0 {name=C9
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 20 460 0 0 {name=C10
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vgn}
C {lab_pin.sym} 20 490 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 460 0 0 {name=C11
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 300 460 0 0 {name=C12
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 440 460 0 0 {name=C13
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 580 460 0 0 {name=C14
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 720 460 0 0 {name=C15
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 860 460 0 0 {name=C16
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 1000 460 0 0 {name=C17
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C18
model=cap_cmim
w=8u
l=8u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=vout}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=N6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 780 -30 0 1 {name=l60 lab=vgn}
C {lab_pin.sym} 780 0 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 780 30 0 1 {name=l62 lab=vout}
C {lab_pin.sym} 740 0 0 0 {name=l63 lab=vgn}
T {fast pull-down of vgn
into vout after a step up;
minimum size, as N4} 820 -60 0 0 0.2 0.2 {}
N 20 590 160 590 {lab=vgn}
N 20 650 160 650 {lab=vss}
N 160 590 300 590 {lab=vgn}
N 160 650 300 650 {lab=vss}
N 300 590 440 590 {lab=vgn}
N 300 650 440 650 {lab=vss}
N 440 590 580 590 {lab=vgn}
N 440 650 580 650 {lab=vss}
N 580 590 720 590 {lab=vgn}
N 580 650 720 650 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 620 0 0 {name=C19
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 160 620 0 0 {name=C20
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 300 620 0 0 {name=C21
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 440 620 0 0 {name=C22
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 580 620 0 0 {name=C23
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 720 620 0 0 {name=C24
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 20 590 0 0 {name=l40 lab=vgn}
C {lab_pin.sym} 20 650 0 0 {name=l41 lab=vss}
