v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Photodiode mirror with the cube-law bypass leg.} -340 -460 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.} -340 -420 0 0 0.2 0.2 {}
T {Mirror, unit finger 1u / 0.5u} 0 -340 0 0 0.2 0.2 {}
T {Input diode, A1 = 1/13} 0 -180 0 0 0.2 0.2 {}
T {Filter copy, one finger} 280 -180 0 0 0.2 0.2 {}
T {Output copy, A2 = 1} 560 -180 0 0 0.2 0.2 {}
T {Bypass leg, 39 fingers} 860 -180 0 0 0.2 0.2 {}
T {Three times P0, to stay near
weak inversion at 4 uA.} 860 -150 0 0 0.2 0.2 {}
T {Carrier coupling, 4 x 1.35 pF} 1160 -180 0 0 0.2 0.2 {}
T {Corner near 400 Hz against the 0.5 nA
follower, so the leg takes the carrier in
the DC ratio and the bypass loop sees the
leg as a diode above the corner.} 1160 -150 0 0 0.2 0.2 {}
T {Cube-law stack} 0 20 0 0 0.2 0.2 {}
T {The diodes carry the I_N1 copy from level_follower and the two followers
at I_k climb back, so V_SG of the leg is 3 V(I_N1) - 2 V(I_k) and the leg
takes (I_N1 / I_k)^2 of the P0 current. Wells are tied to sources.} 0 420 0 0 0.2 0.2 {}
T {Follower bias, 12.5 nA and 0.5 nA} 700 60 0 0 0.2 0.2 {}
T {Only the product sets I_k^2 (2.5 nA each in effect,
which also makes up for the DIBL of the N1 copy at
its higher drain voltage). The weak second follower
filters the shifter noise ahead of the leg gate.} 700 90 0 0 0.2 0.2 {}
T {Followers, mirror unit finger} 700 200 0 0 0.2 0.2 {}
C {iopin.sym} -320 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -320 -200 0 0 {name=p3 lab=pd}
C {opin.sym} -320 -160 0 0 {name=p4 lab=vgn}
C {opin.sym} -320 -120 0 0 {name=p5 lab=vout}
C {iopin.sym} -320 -80 0 0 {name=p6 lab=vsh}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=vbp}
C {iopin.sym} -320 0 0 0 {name=p8 lab=legdrive}
C {ipin.sym} -300 40 0 0 {name=p9 lab=leggate}
T {The leg gate and its drive are separate ports, tied in front_end,
so that a bench can open the leg's local loop between them.} -340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 0 {name=P0
l=0.5u
w=13u
ng=13
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -240 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 40 -210 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 0 -240 0 0 {name=l4 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=P1
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -210 0 1 {name=l7 lab=vgn}
C {lab_pin.sym} 280 -240 0 0 {name=l8 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -240 0 0 {name=P2
l=0.5u
w=13u
ng=13
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 600 -240 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 600 -210 0 1 {name=l11 lab=vout}
C {lab_pin.sym} 560 -240 0 0 {name=l12 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -240 0 0 {name=P3
l=0.5u
w=39u
ng=39
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 900 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 900 -240 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 900 -210 0 1 {name=l15 lab=pd}
C {lab_pin.sym} 860 -240 0 0 {name=l16 lab=leggate}
C {sg13g2_pr/cap_cmim.sym} 1180 -240 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1180 -270 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 1180 -210 0 0 {name=l18 lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 1320 -240 0 0 {name=C2
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1320 -270 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 1320 -210 0 0 {name=l20 lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 1460 -240 0 0 {name=C3
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1460 -270 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 1460 -210 0 0 {name=l22 lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 1600 -240 0 0 {name=C4
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1600 -270 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 1600 -210 0 0 {name=l24 lab=legdrive}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 100 0 0 {name=D1
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 40 100 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 40 130 0 1 {name=l27 lab=s1}
C {lab_pin.sym} 0 100 0 0 {name=l28 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 220 0 0 {name=D2
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 190 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 40 220 0 1 {name=l30 lab=s1}
C {lab_pin.sym} 40 250 0 1 {name=l31 lab=s2}
C {lab_pin.sym} 0 220 0 0 {name=l32 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 340 0 0 {name=D3
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 310 0 1 {name=l33 lab=s2}
C {lab_pin.sym} 40 340 0 1 {name=l34 lab=s2}
C {lab_pin.sym} 40 370 0 1 {name=l35 lab=vsh}
C {lab_pin.sym} 0 340 0 0 {name=l36 lab=vsh}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=B1
l=2u
w=12.5u
ng=25
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=z1}
C {lab_pin.sym} 280 100 0 0 {name=l40 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=F1
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 190 0 1 {name=l41 lab=z1}
C {lab_pin.sym} 320 220 0 1 {name=l42 lab=z1}
C {lab_pin.sym} 320 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l44 lab=vsh}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 100 0 0 {name=B2
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 600 100 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 600 130 0 1 {name=l47 lab=legdrive}
C {lab_pin.sym} 560 100 0 0 {name=l48 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 220 0 0 {name=F2
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 190 0 1 {name=l49 lab=legdrive}
C {lab_pin.sym} 600 220 0 1 {name=l50 lab=legdrive}
C {lab_pin.sym} 600 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 560 220 0 0 {name=l52 lab=z1}
