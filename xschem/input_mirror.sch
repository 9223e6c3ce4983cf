v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Photodiode mirror with the bypass leg and its law.} -340 -460 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.} -340 -420 0 0 0.2 0.2 {}
T {Mirror, unit finger 1u / 0.5u} 0 -340 0 0 0.2 0.2 {}
T {Input diode, A1 = 1/13} 0 -180 0 0 0.2 0.2 {}
T {Filter copy, one finger} 280 -180 0 0 0.2 0.2 {}
T {Output copy, A2 = 1} 560 -180 0 0 0.2 0.2 {}
T {Bypass leg, 78 fingers} 860 -180 0 0 0.2 0.2 {}
T {Six times P0, so the leg stays near
weak inversion at 4 uA.} 860 -150 0 0 0.2 0.2 {}
T {Carrier coupling, 4 x 1.35 pF} 1160 -180 0 0 0.2 0.2 {}
T {Corner near 400 Hz against the 0.5 nA
leg drive, so the leg takes the carrier
in the DC ratio.} 1160 -150 0 0 0.2 0.2 {}
T {Law copies of P0, 4/13 each} 0 20 0 0 0.2 0.2 {}
T {NMOS turnaround, two minimum units in series} 280 20 0 0 0.2 0.2 {}
T {The series pair keeps the low leakage of the minimum-length halo
and cuts the DIBL that made one minimum unit read 3 times high
at 0.8 V of drain voltage.} 280 50 0 0 0.2 0.2 {}
T {Law chain, same unit as the leg} 0 420 0 0 0.2 0.2 {}
T {Down through D1 and D2, up through the level_follower at vsh,
down through D3 from its source mid, up through the leg drive.
V_SG of the leg is 3 V(P0 unit) - V(20 nA) - V(0.5 nA), so the leg
takes r of the P0 current with r growing as the square of it.
PC2 feeds D3 at mid, so the follower keeps its own current.
Below the onset mid clips at vdd and the leg is held off.
Wells are tied to sources.} 0 450 0 0 0.2 0.2 {}
T {Leg drive, 0.5 nA} 1160 420 0 0 0.2 0.2 {}
C {iopin.sym} -320 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -320 -200 0 0 {name=p3 lab=pd}
C {opin.sym} -320 -160 0 0 {name=p4 lab=vgn}
C {opin.sym} -320 -120 0 0 {name=p5 lab=vout}
C {iopin.sym} -320 -80 0 0 {name=p6 lab=vsh}
C {iopin.sym} -320 -40 0 0 {name=p10 lab=mid}
C {ipin.sym} -300 0 0 0 {name=p7 lab=vbp}
C {iopin.sym} -320 40 0 0 {name=p8 lab=legdrive}
C {ipin.sym} -300 80 0 0 {name=p9 lab=leggate}
T {vsh and mid meet the level_follower, and the leg gate and its
drive are tied in front_end, so that benches can open both loops.} -340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 0 {name=P0
l=0.5u
w=13u
ng=13
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -270 0 1 {name=lP0t lab=vdd}
C {lab_pin.sym} 40 -240 0 1 {name=lP0b lab=vdd}
C {lab_pin.sym} 40 -210 0 1 {name=lP0d lab=pd}
C {lab_pin.sym} 0 -240 0 0 {name=lP0g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=P1
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 -270 0 1 {name=lP1t lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=lP1b lab=vdd}
C {lab_pin.sym} 320 -210 0 1 {name=lP1d lab=vgn}
C {lab_pin.sym} 280 -240 0 0 {name=lP1g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -240 0 0 {name=P2
l=0.5u
w=13u
ng=13
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -270 0 1 {name=lP2t lab=vdd}
C {lab_pin.sym} 600 -240 0 1 {name=lP2b lab=vdd}
C {lab_pin.sym} 600 -210 0 1 {name=lP2d lab=vout}
C {lab_pin.sym} 560 -240 0 0 {name=lP2g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -240 0 0 {name=P3
l=0.5u
w=78u
ng=78
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 900 -270 0 1 {name=lP3t lab=vdd}
C {lab_pin.sym} 900 -240 0 1 {name=lP3b lab=vdd}
C {lab_pin.sym} 900 -210 0 1 {name=lP3d lab=pd}
C {lab_pin.sym} 860 -240 0 0 {name=lP3g lab=leggate}
C {sg13g2_pr/cap_cmim.sym} 1180 -240 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1180 -270 0 0 {name=lC1t lab=pd}
C {lab_pin.sym} 1180 -210 0 0 {name=lC1b lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 1320 -240 0 0 {name=C2
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1320 -270 0 0 {name=lC2t lab=pd}
C {lab_pin.sym} 1320 -210 0 0 {name=lC2b lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 1460 -240 0 0 {name=C3
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1460 -270 0 0 {name=lC3t lab=pd}
C {lab_pin.sym} 1460 -210 0 0 {name=lC3b lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 1600 -240 0 0 {name=C4
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1600 -270 0 0 {name=lC4t lab=pd}
C {lab_pin.sym} 1600 -210 0 0 {name=lC4b lab=legdrive}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 200 0 0 {name=PC1
l=0.5u
w=4u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 170 0 1 {name=lPC1t lab=vdd}
C {lab_pin.sym} 40 200 0 1 {name=lPC1b lab=vdd}
C {lab_pin.sym} 40 230 0 1 {name=lPC1d lab=copy}
C {lab_pin.sym} 0 200 0 0 {name=lPC1g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=PC2
l=0.5u
w=4u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 180 170 0 1 {name=lPC2t lab=vdd}
C {lab_pin.sym} 180 200 0 1 {name=lPC2b lab=vdd}
C {lab_pin.sym} 180 230 0 1 {name=lPC2d lab=mid}
C {lab_pin.sym} 140 200 0 0 {name=lPC2g lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=NM1
l=0.13u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 170 0 1 {name=lNM1t lab=copy}
C {lab_pin.sym} 320 200 0 1 {name=lNM1b lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=lNM1d lab=cm}
C {lab_pin.sym} 280 200 0 0 {name=lNM1g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=NM2
l=0.13u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 290 0 1 {name=lNM2t lab=cm}
C {lab_pin.sym} 320 320 0 1 {name=lNM2b lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=lNM2d lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=lNM2g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=NS1
l=0.13u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 460 170 0 1 {name=lNS1t lab=vsh}
C {lab_pin.sym} 460 200 0 1 {name=lNS1b lab=vss}
C {lab_pin.sym} 460 230 0 1 {name=lNS1d lab=sm}
C {lab_pin.sym} 420 200 0 0 {name=lNS1g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=NS2
l=0.13u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 460 290 0 1 {name=lNS2t lab=sm}
C {lab_pin.sym} 460 320 0 1 {name=lNS2b lab=vss}
C {lab_pin.sym} 460 350 0 1 {name=lNS2d lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=lNS2g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=NT1
l=0.13u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 170 0 1 {name=lNT1t lab=low}
C {lab_pin.sym} 600 200 0 1 {name=lNT1b lab=vss}
C {lab_pin.sym} 600 230 0 1 {name=lNT1d lab=tm}
C {lab_pin.sym} 560 200 0 0 {name=lNT1g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 320 0 0 {name=NT2
l=0.13u
w=8u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 290 0 1 {name=lNT2t lab=tm}
C {lab_pin.sym} 600 320 0 1 {name=lNT2b lab=vss}
C {lab_pin.sym} 600 350 0 1 {name=lNT2d lab=vss}
C {lab_pin.sym} 560 320 0 0 {name=lNT2g lab=copy}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 600 0 0 {name=D1
l=0.5u
w=4u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 570 0 1 {name=lD1t lab=vdd}
C {lab_pin.sym} 40 600 0 1 {name=lD1b lab=vdd}
C {lab_pin.sym} 40 630 0 1 {name=lD1d lab=s1}
C {lab_pin.sym} 0 600 0 0 {name=lD1g lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 720 0 0 {name=D2
l=0.5u
w=4u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 690 0 1 {name=lD2t lab=s1}
C {lab_pin.sym} 40 720 0 1 {name=lD2b lab=s1}
C {lab_pin.sym} 40 750 0 1 {name=lD2d lab=vsh}
C {lab_pin.sym} 0 720 0 0 {name=lD2g lab=vsh}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=D3
l=0.5u
w=4u
ng=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 570 0 1 {name=lD3t lab=mid}
C {lab_pin.sym} 320 600 0 1 {name=lD3b lab=mid}
C {lab_pin.sym} 320 630 0 1 {name=lD3d lab=low}
C {lab_pin.sym} 280 600 0 0 {name=lD3g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 520 0 0 {name=B2
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1200 490 0 1 {name=lB2t lab=vdd}
C {lab_pin.sym} 1200 520 0 1 {name=lB2b lab=vdd}
C {lab_pin.sym} 1200 550 0 1 {name=lB2d lab=legdrive}
C {lab_pin.sym} 1160 520 0 0 {name=lB2g lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 640 0 0 {name=F2
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1200 610 0 1 {name=lF2t lab=legdrive}
C {lab_pin.sym} 1200 640 0 1 {name=lF2b lab=legdrive}
C {lab_pin.sym} 1200 670 0 1 {name=lF2d lab=vss}
C {lab_pin.sym} 1160 640 0 0 {name=lF2g lab=low}
