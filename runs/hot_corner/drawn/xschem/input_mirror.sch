v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Photodiode mirror with the bypass leg and its law.} -340 -460 0 0 0.3 0.3 {}
T {Every instance drops m from the symbol format, because all ratios are built from ng fingers.} -340 -420 0 0 0.2 0.2 {}
T {Every PMOS is the unit 0.3u / 2u, so the ratios and the law share one device.} -340 -390 0 0 0.2 0.2 {}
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
drive are tied in front_end, so that benches can open both loops.} -340 130 0 0 0.2 0.2 {}
T {Input diode, one unit} 0 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 0 {name=P0
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 -270 0 1 {name=lP0t lab=vdd}
C {lab_pin.sym} 40 -240 0 1 {name=lP0b lab=vdd}
C {lab_pin.sym} 40 -210 0 1 {name=lP0d lab=pd}
C {lab_pin.sym} 0 -240 0 0 {name=lP0g lab=pd}
T {Output copy, A2 = 20} 280 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=P2
l=2u
w=6u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 320 -270 0 1 {name=lP2t lab=vdd}
C {lab_pin.sym} 320 -240 0 1 {name=lP2b lab=vdd}
C {lab_pin.sym} 320 -210 0 1 {name=lP2d lab=vout}
C {lab_pin.sym} 280 -240 0 0 {name=lP2g lab=pd}
T {Filter copy, A1 = 1/15,
fifteen units in series} 560 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -240 0 0 {name=P1_1
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -270 0 1 {name=lP1_1t lab=vdd}
C {lab_pin.sym} 600 -240 0 1 {name=lP1_1b lab=vdd}
C {lab_pin.sym} 600 -210 0 1 {name=lP1_1d lab=p1_1}
C {lab_pin.sym} 560 -240 0 0 {name=lP1_1g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -160 0 0 {name=P1_2
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -190 0 1 {name=lP1_2t lab=p1_1}
C {lab_pin.sym} 600 -160 0 1 {name=lP1_2b lab=vdd}
C {lab_pin.sym} 600 -130 0 1 {name=lP1_2d lab=p1_2}
C {lab_pin.sym} 560 -160 0 0 {name=lP1_2g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -80 0 0 {name=P1_3
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -110 0 1 {name=lP1_3t lab=p1_2}
C {lab_pin.sym} 600 -80 0 1 {name=lP1_3b lab=vdd}
C {lab_pin.sym} 600 -50 0 1 {name=lP1_3d lab=p1_3}
C {lab_pin.sym} 560 -80 0 0 {name=lP1_3g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=P1_4
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 -30 0 1 {name=lP1_4t lab=p1_3}
C {lab_pin.sym} 600 0 0 1 {name=lP1_4b lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=lP1_4d lab=p1_4}
C {lab_pin.sym} 560 0 0 0 {name=lP1_4g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 80 0 0 {name=P1_5
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 50 0 1 {name=lP1_5t lab=p1_4}
C {lab_pin.sym} 600 80 0 1 {name=lP1_5b lab=vdd}
C {lab_pin.sym} 600 110 0 1 {name=lP1_5d lab=p1_5}
C {lab_pin.sym} 560 80 0 0 {name=lP1_5g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 160 0 0 {name=P1_6
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 130 0 1 {name=lP1_6t lab=p1_5}
C {lab_pin.sym} 600 160 0 1 {name=lP1_6b lab=vdd}
C {lab_pin.sym} 600 190 0 1 {name=lP1_6d lab=p1_6}
C {lab_pin.sym} 560 160 0 0 {name=lP1_6g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 240 0 0 {name=P1_7
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 210 0 1 {name=lP1_7t lab=p1_6}
C {lab_pin.sym} 600 240 0 1 {name=lP1_7b lab=vdd}
C {lab_pin.sym} 600 270 0 1 {name=lP1_7d lab=p1_7}
C {lab_pin.sym} 560 240 0 0 {name=lP1_7g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 320 0 0 {name=P1_8
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 600 290 0 1 {name=lP1_8t lab=p1_7}
C {lab_pin.sym} 600 320 0 1 {name=lP1_8b lab=vdd}
C {lab_pin.sym} 600 350 0 1 {name=lP1_8d lab=p1_8}
C {lab_pin.sym} 560 320 0 0 {name=lP1_8g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -240 0 0 {name=P1_9
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 -270 0 1 {name=lP1_9t lab=p1_8}
C {lab_pin.sym} 760 -240 0 1 {name=lP1_9b lab=vdd}
C {lab_pin.sym} 760 -210 0 1 {name=lP1_9d lab=p1_9}
C {lab_pin.sym} 720 -240 0 0 {name=lP1_9g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -160 0 0 {name=P1_10
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 -190 0 1 {name=lP1_10t lab=p1_9}
C {lab_pin.sym} 760 -160 0 1 {name=lP1_10b lab=vdd}
C {lab_pin.sym} 760 -130 0 1 {name=lP1_10d lab=p1_10}
C {lab_pin.sym} 720 -160 0 0 {name=lP1_10g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -80 0 0 {name=P1_11
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 -110 0 1 {name=lP1_11t lab=p1_10}
C {lab_pin.sym} 760 -80 0 1 {name=lP1_11b lab=vdd}
C {lab_pin.sym} 760 -50 0 1 {name=lP1_11d lab=p1_11}
C {lab_pin.sym} 720 -80 0 0 {name=lP1_11g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=P1_12
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 -30 0 1 {name=lP1_12t lab=p1_11}
C {lab_pin.sym} 760 0 0 1 {name=lP1_12b lab=vdd}
C {lab_pin.sym} 760 30 0 1 {name=lP1_12d lab=p1_12}
C {lab_pin.sym} 720 0 0 0 {name=lP1_12g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 80 0 0 {name=P1_13
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 50 0 1 {name=lP1_13t lab=p1_12}
C {lab_pin.sym} 760 80 0 1 {name=lP1_13b lab=vdd}
C {lab_pin.sym} 760 110 0 1 {name=lP1_13d lab=p1_13}
C {lab_pin.sym} 720 80 0 0 {name=lP1_13g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 160 0 0 {name=P1_14
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 130 0 1 {name=lP1_14t lab=p1_13}
C {lab_pin.sym} 760 160 0 1 {name=lP1_14b lab=vdd}
C {lab_pin.sym} 760 190 0 1 {name=lP1_14d lab=p1_14}
C {lab_pin.sym} 720 160 0 0 {name=lP1_14g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 240 0 0 {name=P1_15
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 760 210 0 1 {name=lP1_15t lab=p1_14}
C {lab_pin.sym} 760 240 0 1 {name=lP1_15b lab=vdd}
C {lab_pin.sym} 760 270 0 1 {name=lP1_15d lab=vgn}
C {lab_pin.sym} 720 240 0 0 {name=lP1_15g lab=pd}
T {Bypass leg, 30 units (r_max = 30)} 0 460 0 0 0.2 0.2 {}
T {Each unit leaks 22 pA at ff and 70 C, so
the gate must sit at vdd to hold 30 of them
under a fifth of the 4 nA input.} 0 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 620 0 0 {name=LEG
l=2u
w=9u
ng=30
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 40 590 0 1 {name=lLEGt lab=vdd}
C {lab_pin.sym} 40 620 0 1 {name=lLEGb lab=vdd}
C {lab_pin.sym} 40 650 0 1 {name=lLEGd lab=pd}
C {lab_pin.sym} 0 620 0 0 {name=lLEGg lab=leggate}
T {Carrier coupling, 4 x 1.35 pF} 280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 620 0 0 {name=C1
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 300 590 0 0 {name=lC1t lab=pd}
C {lab_pin.sym} 300 650 0 0 {name=lC1b lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 440 620 0 0 {name=C2
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 440 590 0 0 {name=lC2t lab=pd}
C {lab_pin.sym} 440 650 0 0 {name=lC2b lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 580 620 0 0 {name=C3
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 580 590 0 0 {name=lC3t lab=pd}
C {lab_pin.sym} 580 650 0 0 {name=lC3b lab=legdrive}
C {sg13g2_pr/cap_cmim.sym} 720 620 0 0 {name=C4
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 720 590 0 0 {name=lC4t lab=pd}
C {lab_pin.sym} 720 650 0 0 {name=lC4b lab=legdrive}
T {Law copies of P0, one unit
and eight in series} 900 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -240 0 0 {name=PC1
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 940 -270 0 1 {name=lPC1t lab=vdd}
C {lab_pin.sym} 940 -240 0 1 {name=lPC1b lab=vdd}
C {lab_pin.sym} 940 -210 0 1 {name=lPC1d lab=copy}
C {lab_pin.sym} 900 -240 0 0 {name=lPC1g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -240 0 0 {name=PC2_1
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 -270 0 1 {name=lPC2_1t lab=vdd}
C {lab_pin.sym} 1100 -240 0 1 {name=lPC2_1b lab=vdd}
C {lab_pin.sym} 1100 -210 0 1 {name=lPC2_1d lab=pc2_1}
C {lab_pin.sym} 1060 -240 0 0 {name=lPC2_1g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -160 0 0 {name=PC2_2
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 -190 0 1 {name=lPC2_2t lab=pc2_1}
C {lab_pin.sym} 1100 -160 0 1 {name=lPC2_2b lab=vdd}
C {lab_pin.sym} 1100 -130 0 1 {name=lPC2_2d lab=pc2_2}
C {lab_pin.sym} 1060 -160 0 0 {name=lPC2_2g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -80 0 0 {name=PC2_3
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 -110 0 1 {name=lPC2_3t lab=pc2_2}
C {lab_pin.sym} 1100 -80 0 1 {name=lPC2_3b lab=vdd}
C {lab_pin.sym} 1100 -50 0 1 {name=lPC2_3d lab=pc2_3}
C {lab_pin.sym} 1060 -80 0 0 {name=lPC2_3g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=PC2_4
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 -30 0 1 {name=lPC2_4t lab=pc2_3}
C {lab_pin.sym} 1100 0 0 1 {name=lPC2_4b lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=lPC2_4d lab=pc2_4}
C {lab_pin.sym} 1060 0 0 0 {name=lPC2_4g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 80 0 0 {name=PC2_5
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 50 0 1 {name=lPC2_5t lab=pc2_4}
C {lab_pin.sym} 1100 80 0 1 {name=lPC2_5b lab=vdd}
C {lab_pin.sym} 1100 110 0 1 {name=lPC2_5d lab=pc2_5}
C {lab_pin.sym} 1060 80 0 0 {name=lPC2_5g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=PC2_6
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 130 0 1 {name=lPC2_6t lab=pc2_5}
C {lab_pin.sym} 1100 160 0 1 {name=lPC2_6b lab=vdd}
C {lab_pin.sym} 1100 190 0 1 {name=lPC2_6d lab=pc2_6}
C {lab_pin.sym} 1060 160 0 0 {name=lPC2_6g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=PC2_7
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 210 0 1 {name=lPC2_7t lab=pc2_6}
C {lab_pin.sym} 1100 240 0 1 {name=lPC2_7b lab=vdd}
C {lab_pin.sym} 1100 270 0 1 {name=lPC2_7d lab=pc2_7}
C {lab_pin.sym} 1060 240 0 0 {name=lPC2_7g lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=PC2_8
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1100 290 0 1 {name=lPC2_8t lab=pc2_7}
C {lab_pin.sym} 1100 320 0 1 {name=lPC2_8b lab=vdd}
C {lab_pin.sym} 1100 350 0 1 {name=lPC2_8d lab=mid}
C {lab_pin.sym} 1060 320 0 0 {name=lPC2_8g lab=pd}
T {NMOS turnaround, four minimum units in series per side} 1300 -340 0 0 0.2 0.2 {}
T {Two in series read 50% high at ff_hot, where the
sinks sit 0.5 V above the diode. Four hold them
within about 15% of the copy.} 1300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -180 0 0 {name=NM1
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1340 -210 0 1 {name=lNM1t lab=copy}
C {lab_pin.sym} 1340 -180 0 1 {name=lNM1b lab=vss}
C {lab_pin.sym} 1340 -150 0 1 {name=lNM1d lab=nm1}
C {lab_pin.sym} 1300 -180 0 0 {name=lNM1g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -100 0 0 {name=NM2
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1340 -130 0 1 {name=lNM2t lab=nm1}
C {lab_pin.sym} 1340 -100 0 1 {name=lNM2b lab=vss}
C {lab_pin.sym} 1340 -70 0 1 {name=lNM2d lab=nm2}
C {lab_pin.sym} 1300 -100 0 0 {name=lNM2g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -20 0 0 {name=NM3
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1340 -50 0 1 {name=lNM3t lab=nm2}
C {lab_pin.sym} 1340 -20 0 1 {name=lNM3b lab=vss}
C {lab_pin.sym} 1340 10 0 1 {name=lNM3d lab=nm3}
C {lab_pin.sym} 1300 -20 0 0 {name=lNM3g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 60 0 0 {name=NM4
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1340 30 0 1 {name=lNM4t lab=nm3}
C {lab_pin.sym} 1340 60 0 1 {name=lNM4b lab=vss}
C {lab_pin.sym} 1340 90 0 1 {name=lNM4d lab=vss}
C {lab_pin.sym} 1300 60 0 0 {name=lNM4g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -180 0 0 {name=NS1
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1500 -210 0 1 {name=lNS1t lab=vsh}
C {lab_pin.sym} 1500 -180 0 1 {name=lNS1b lab=vss}
C {lab_pin.sym} 1500 -150 0 1 {name=lNS1d lab=ns1}
C {lab_pin.sym} 1460 -180 0 0 {name=lNS1g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -100 0 0 {name=NS2
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1500 -130 0 1 {name=lNS2t lab=ns1}
C {lab_pin.sym} 1500 -100 0 1 {name=lNS2b lab=vss}
C {lab_pin.sym} 1500 -70 0 1 {name=lNS2d lab=ns2}
C {lab_pin.sym} 1460 -100 0 0 {name=lNS2g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -20 0 0 {name=NS3
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1500 -50 0 1 {name=lNS3t lab=ns2}
C {lab_pin.sym} 1500 -20 0 1 {name=lNS3b lab=vss}
C {lab_pin.sym} 1500 10 0 1 {name=lNS3d lab=ns3}
C {lab_pin.sym} 1460 -20 0 0 {name=lNS3g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 60 0 0 {name=NS4
l=0.13u
w=2.4u
ng=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1500 30 0 1 {name=lNS4t lab=ns3}
C {lab_pin.sym} 1500 60 0 1 {name=lNS4b lab=vss}
C {lab_pin.sym} 1500 90 0 1 {name=lNS4d lab=vss}
C {lab_pin.sym} 1460 60 0 0 {name=lNS4g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -180 0 0 {name=NT1
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1660 -210 0 1 {name=lNT1t lab=low}
C {lab_pin.sym} 1660 -180 0 1 {name=lNT1b lab=vss}
C {lab_pin.sym} 1660 -150 0 1 {name=lNT1d lab=nt1}
C {lab_pin.sym} 1620 -180 0 0 {name=lNT1g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -100 0 0 {name=NT2
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1660 -130 0 1 {name=lNT2t lab=nt1}
C {lab_pin.sym} 1660 -100 0 1 {name=lNT2b lab=vss}
C {lab_pin.sym} 1660 -70 0 1 {name=lNT2d lab=nt2}
C {lab_pin.sym} 1620 -100 0 0 {name=lNT2g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -20 0 0 {name=NT3
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1660 -50 0 1 {name=lNT3t lab=nt2}
C {lab_pin.sym} 1660 -20 0 1 {name=lNT3b lab=vss}
C {lab_pin.sym} 1660 10 0 1 {name=lNT3d lab=nt3}
C {lab_pin.sym} 1620 -20 0 0 {name=lNT3g lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 60 0 0 {name=NT4
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1660 30 0 1 {name=lNT4t lab=nt3}
C {lab_pin.sym} 1660 60 0 1 {name=lNT4b lab=vss}
C {lab_pin.sym} 1660 90 0 1 {name=lNT4d lab=vss}
C {lab_pin.sym} 1620 60 0 0 {name=lNT4g lab=copy}
T {Law chain, same unit as the leg} 1300 200 0 0 0.2 0.2 {}
T {Down through D1 and D2, up through the level_follower at vsh,
down through D3 from its source mid, up through the leg drive F2.
Every step is the same unit, so the threshold cancels in the leg V_SG.
Wells are tied to sources.} 1300 230 0 0 0.2 0.2 {}
T {D1, D2 at 1/8 of P0 density,
so vsh stays above 0.25 V at ss_cold} 1300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 460 0 0 {name=D1
l=2u
w=2.4u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1340 430 0 1 {name=lD1t lab=vdd}
C {lab_pin.sym} 1340 460 0 1 {name=lD1b lab=vdd}
C {lab_pin.sym} 1340 490 0 1 {name=lD1d lab=s1}
C {lab_pin.sym} 1300 460 0 0 {name=lD1g lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 580 0 0 {name=D2
l=2u
w=2.4u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1340 550 0 1 {name=lD2t lab=s1}
C {lab_pin.sym} 1340 580 0 1 {name=lD2b lab=s1}
C {lab_pin.sym} 1340 610 0 1 {name=lD2d lab=vsh}
C {lab_pin.sym} 1300 580 0 0 {name=lD2g lab=vsh}
T {D3 at P0 density on 1/8 of the copy,
so its moderate inversion cancels P0} 1600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 460 0 0 {name=D3_1
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 430 0 1 {name=lD3_1t lab=mid}
C {lab_pin.sym} 1640 460 0 1 {name=lD3_1b lab=mid}
C {lab_pin.sym} 1640 490 0 1 {name=lD3_1d lab=d3_1}
C {lab_pin.sym} 1600 460 0 0 {name=lD3_1g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 540 0 0 {name=D3_2
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 510 0 1 {name=lD3_2t lab=d3_1}
C {lab_pin.sym} 1640 540 0 1 {name=lD3_2b lab=mid}
C {lab_pin.sym} 1640 570 0 1 {name=lD3_2d lab=d3_2}
C {lab_pin.sym} 1600 540 0 0 {name=lD3_2g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 620 0 0 {name=D3_3
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 590 0 1 {name=lD3_3t lab=d3_2}
C {lab_pin.sym} 1640 620 0 1 {name=lD3_3b lab=mid}
C {lab_pin.sym} 1640 650 0 1 {name=lD3_3d lab=d3_3}
C {lab_pin.sym} 1600 620 0 0 {name=lD3_3g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 700 0 0 {name=D3_4
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 670 0 1 {name=lD3_4t lab=d3_3}
C {lab_pin.sym} 1640 700 0 1 {name=lD3_4b lab=mid}
C {lab_pin.sym} 1640 730 0 1 {name=lD3_4d lab=d3_4}
C {lab_pin.sym} 1600 700 0 0 {name=lD3_4g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 780 0 0 {name=D3_5
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 750 0 1 {name=lD3_5t lab=d3_4}
C {lab_pin.sym} 1640 780 0 1 {name=lD3_5b lab=mid}
C {lab_pin.sym} 1640 810 0 1 {name=lD3_5d lab=d3_5}
C {lab_pin.sym} 1600 780 0 0 {name=lD3_5g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 860 0 0 {name=D3_6
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 830 0 1 {name=lD3_6t lab=d3_5}
C {lab_pin.sym} 1640 860 0 1 {name=lD3_6b lab=mid}
C {lab_pin.sym} 1640 890 0 1 {name=lD3_6d lab=d3_6}
C {lab_pin.sym} 1600 860 0 0 {name=lD3_6g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 940 0 0 {name=D3_7
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 910 0 1 {name=lD3_7t lab=d3_6}
C {lab_pin.sym} 1640 940 0 1 {name=lD3_7b lab=mid}
C {lab_pin.sym} 1640 970 0 1 {name=lD3_7d lab=d3_7}
C {lab_pin.sym} 1600 940 0 0 {name=lD3_7g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1020 0 0 {name=D3_8
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1640 990 0 1 {name=lD3_8t lab=d3_7}
C {lab_pin.sym} 1640 1020 0 1 {name=lD3_8b lab=mid}
C {lab_pin.sym} 1640 1050 0 1 {name=lD3_8d lab=low}
C {lab_pin.sym} 1600 1020 0 0 {name=lD3_8g lab=low}
T {Leg drive, 0.5 nA} 1940 360 0 0 0.2 0.2 {}
T {F2 is 52 units so that it starves at 4 nA and
B2 pins the leg gate at vdd. A shorter F2
at more current lifts the 4 nA carrier at pd.} 1940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 500 0 0 {name=B2
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 470 0 1 {name=lB2t lab=vdd}
C {lab_pin.sym} 1980 500 0 1 {name=lB2b lab=vdd}
C {lab_pin.sym} 1980 530 0 1 {name=lB2d lab=legdrive}
C {lab_pin.sym} 1940 500 0 0 {name=lB2g lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 620 0 0 {name=F2_1
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 590 0 1 {name=lF2_1t lab=legdrive}
C {lab_pin.sym} 1980 620 0 1 {name=lF2_1b lab=legdrive}
C {lab_pin.sym} 1980 650 0 1 {name=lF2_1d lab=f2_1}
C {lab_pin.sym} 1940 620 0 0 {name=lF2_1g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 700 0 0 {name=F2_2
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 670 0 1 {name=lF2_2t lab=f2_1}
C {lab_pin.sym} 1980 700 0 1 {name=lF2_2b lab=legdrive}
C {lab_pin.sym} 1980 730 0 1 {name=lF2_2d lab=f2_2}
C {lab_pin.sym} 1940 700 0 0 {name=lF2_2g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 780 0 0 {name=F2_3
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 750 0 1 {name=lF2_3t lab=f2_2}
C {lab_pin.sym} 1980 780 0 1 {name=lF2_3b lab=legdrive}
C {lab_pin.sym} 1980 810 0 1 {name=lF2_3d lab=f2_3}
C {lab_pin.sym} 1940 780 0 0 {name=lF2_3g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 860 0 0 {name=F2_4
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 830 0 1 {name=lF2_4t lab=f2_3}
C {lab_pin.sym} 1980 860 0 1 {name=lF2_4b lab=legdrive}
C {lab_pin.sym} 1980 890 0 1 {name=lF2_4d lab=f2_4}
C {lab_pin.sym} 1940 860 0 0 {name=lF2_4g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 940 0 0 {name=F2_5
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 910 0 1 {name=lF2_5t lab=f2_4}
C {lab_pin.sym} 1980 940 0 1 {name=lF2_5b lab=legdrive}
C {lab_pin.sym} 1980 970 0 1 {name=lF2_5d lab=f2_5}
C {lab_pin.sym} 1940 940 0 0 {name=lF2_5g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1020 0 0 {name=F2_6
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 990 0 1 {name=lF2_6t lab=f2_5}
C {lab_pin.sym} 1980 1020 0 1 {name=lF2_6b lab=legdrive}
C {lab_pin.sym} 1980 1050 0 1 {name=lF2_6d lab=f2_6}
C {lab_pin.sym} 1940 1020 0 0 {name=lF2_6g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1100 0 0 {name=F2_7
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1070 0 1 {name=lF2_7t lab=f2_6}
C {lab_pin.sym} 1980 1100 0 1 {name=lF2_7b lab=legdrive}
C {lab_pin.sym} 1980 1130 0 1 {name=lF2_7d lab=f2_7}
C {lab_pin.sym} 1940 1100 0 0 {name=lF2_7g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1180 0 0 {name=F2_8
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1150 0 1 {name=lF2_8t lab=f2_7}
C {lab_pin.sym} 1980 1180 0 1 {name=lF2_8b lab=legdrive}
C {lab_pin.sym} 1980 1210 0 1 {name=lF2_8d lab=f2_8}
C {lab_pin.sym} 1940 1180 0 0 {name=lF2_8g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1260 0 0 {name=F2_9
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1230 0 1 {name=lF2_9t lab=f2_8}
C {lab_pin.sym} 1980 1260 0 1 {name=lF2_9b lab=legdrive}
C {lab_pin.sym} 1980 1290 0 1 {name=lF2_9d lab=f2_9}
C {lab_pin.sym} 1940 1260 0 0 {name=lF2_9g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1340 0 0 {name=F2_10
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1310 0 1 {name=lF2_10t lab=f2_9}
C {lab_pin.sym} 1980 1340 0 1 {name=lF2_10b lab=legdrive}
C {lab_pin.sym} 1980 1370 0 1 {name=lF2_10d lab=f2_10}
C {lab_pin.sym} 1940 1340 0 0 {name=lF2_10g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1420 0 0 {name=F2_11
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1390 0 1 {name=lF2_11t lab=f2_10}
C {lab_pin.sym} 1980 1420 0 1 {name=lF2_11b lab=legdrive}
C {lab_pin.sym} 1980 1450 0 1 {name=lF2_11d lab=f2_11}
C {lab_pin.sym} 1940 1420 0 0 {name=lF2_11g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1500 0 0 {name=F2_12
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1470 0 1 {name=lF2_12t lab=f2_11}
C {lab_pin.sym} 1980 1500 0 1 {name=lF2_12b lab=legdrive}
C {lab_pin.sym} 1980 1530 0 1 {name=lF2_12d lab=f2_12}
C {lab_pin.sym} 1940 1500 0 0 {name=lF2_12g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1580 0 0 {name=F2_13
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1980 1550 0 1 {name=lF2_13t lab=f2_12}
C {lab_pin.sym} 1980 1580 0 1 {name=lF2_13b lab=legdrive}
C {lab_pin.sym} 1980 1610 0 1 {name=lF2_13d lab=f2_13}
C {lab_pin.sym} 1940 1580 0 0 {name=lF2_13g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 620 0 0 {name=F2_14
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 590 0 1 {name=lF2_14t lab=f2_13}
C {lab_pin.sym} 2140 620 0 1 {name=lF2_14b lab=legdrive}
C {lab_pin.sym} 2140 650 0 1 {name=lF2_14d lab=f2_14}
C {lab_pin.sym} 2100 620 0 0 {name=lF2_14g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 700 0 0 {name=F2_15
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 670 0 1 {name=lF2_15t lab=f2_14}
C {lab_pin.sym} 2140 700 0 1 {name=lF2_15b lab=legdrive}
C {lab_pin.sym} 2140 730 0 1 {name=lF2_15d lab=f2_15}
C {lab_pin.sym} 2100 700 0 0 {name=lF2_15g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 780 0 0 {name=F2_16
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 750 0 1 {name=lF2_16t lab=f2_15}
C {lab_pin.sym} 2140 780 0 1 {name=lF2_16b lab=legdrive}
C {lab_pin.sym} 2140 810 0 1 {name=lF2_16d lab=f2_16}
C {lab_pin.sym} 2100 780 0 0 {name=lF2_16g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 860 0 0 {name=F2_17
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 830 0 1 {name=lF2_17t lab=f2_16}
C {lab_pin.sym} 2140 860 0 1 {name=lF2_17b lab=legdrive}
C {lab_pin.sym} 2140 890 0 1 {name=lF2_17d lab=f2_17}
C {lab_pin.sym} 2100 860 0 0 {name=lF2_17g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 940 0 0 {name=F2_18
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 910 0 1 {name=lF2_18t lab=f2_17}
C {lab_pin.sym} 2140 940 0 1 {name=lF2_18b lab=legdrive}
C {lab_pin.sym} 2140 970 0 1 {name=lF2_18d lab=f2_18}
C {lab_pin.sym} 2100 940 0 0 {name=lF2_18g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1020 0 0 {name=F2_19
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 990 0 1 {name=lF2_19t lab=f2_18}
C {lab_pin.sym} 2140 1020 0 1 {name=lF2_19b lab=legdrive}
C {lab_pin.sym} 2140 1050 0 1 {name=lF2_19d lab=f2_19}
C {lab_pin.sym} 2100 1020 0 0 {name=lF2_19g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1100 0 0 {name=F2_20
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1070 0 1 {name=lF2_20t lab=f2_19}
C {lab_pin.sym} 2140 1100 0 1 {name=lF2_20b lab=legdrive}
C {lab_pin.sym} 2140 1130 0 1 {name=lF2_20d lab=f2_20}
C {lab_pin.sym} 2100 1100 0 0 {name=lF2_20g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1180 0 0 {name=F2_21
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1150 0 1 {name=lF2_21t lab=f2_20}
C {lab_pin.sym} 2140 1180 0 1 {name=lF2_21b lab=legdrive}
C {lab_pin.sym} 2140 1210 0 1 {name=lF2_21d lab=f2_21}
C {lab_pin.sym} 2100 1180 0 0 {name=lF2_21g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1260 0 0 {name=F2_22
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1230 0 1 {name=lF2_22t lab=f2_21}
C {lab_pin.sym} 2140 1260 0 1 {name=lF2_22b lab=legdrive}
C {lab_pin.sym} 2140 1290 0 1 {name=lF2_22d lab=f2_22}
C {lab_pin.sym} 2100 1260 0 0 {name=lF2_22g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1340 0 0 {name=F2_23
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1310 0 1 {name=lF2_23t lab=f2_22}
C {lab_pin.sym} 2140 1340 0 1 {name=lF2_23b lab=legdrive}
C {lab_pin.sym} 2140 1370 0 1 {name=lF2_23d lab=f2_23}
C {lab_pin.sym} 2100 1340 0 0 {name=lF2_23g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1420 0 0 {name=F2_24
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1390 0 1 {name=lF2_24t lab=f2_23}
C {lab_pin.sym} 2140 1420 0 1 {name=lF2_24b lab=legdrive}
C {lab_pin.sym} 2140 1450 0 1 {name=lF2_24d lab=f2_24}
C {lab_pin.sym} 2100 1420 0 0 {name=lF2_24g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1500 0 0 {name=F2_25
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1470 0 1 {name=lF2_25t lab=f2_24}
C {lab_pin.sym} 2140 1500 0 1 {name=lF2_25b lab=legdrive}
C {lab_pin.sym} 2140 1530 0 1 {name=lF2_25d lab=f2_25}
C {lab_pin.sym} 2100 1500 0 0 {name=lF2_25g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1580 0 0 {name=F2_26
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2140 1550 0 1 {name=lF2_26t lab=f2_25}
C {lab_pin.sym} 2140 1580 0 1 {name=lF2_26b lab=legdrive}
C {lab_pin.sym} 2140 1610 0 1 {name=lF2_26d lab=f2_26}
C {lab_pin.sym} 2100 1580 0 0 {name=lF2_26g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 620 0 0 {name=F2_27
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 590 0 1 {name=lF2_27t lab=f2_26}
C {lab_pin.sym} 2300 620 0 1 {name=lF2_27b lab=legdrive}
C {lab_pin.sym} 2300 650 0 1 {name=lF2_27d lab=f2_27}
C {lab_pin.sym} 2260 620 0 0 {name=lF2_27g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 700 0 0 {name=F2_28
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 670 0 1 {name=lF2_28t lab=f2_27}
C {lab_pin.sym} 2300 700 0 1 {name=lF2_28b lab=legdrive}
C {lab_pin.sym} 2300 730 0 1 {name=lF2_28d lab=f2_28}
C {lab_pin.sym} 2260 700 0 0 {name=lF2_28g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 780 0 0 {name=F2_29
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 750 0 1 {name=lF2_29t lab=f2_28}
C {lab_pin.sym} 2300 780 0 1 {name=lF2_29b lab=legdrive}
C {lab_pin.sym} 2300 810 0 1 {name=lF2_29d lab=f2_29}
C {lab_pin.sym} 2260 780 0 0 {name=lF2_29g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 860 0 0 {name=F2_30
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 830 0 1 {name=lF2_30t lab=f2_29}
C {lab_pin.sym} 2300 860 0 1 {name=lF2_30b lab=legdrive}
C {lab_pin.sym} 2300 890 0 1 {name=lF2_30d lab=f2_30}
C {lab_pin.sym} 2260 860 0 0 {name=lF2_30g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 940 0 0 {name=F2_31
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 910 0 1 {name=lF2_31t lab=f2_30}
C {lab_pin.sym} 2300 940 0 1 {name=lF2_31b lab=legdrive}
C {lab_pin.sym} 2300 970 0 1 {name=lF2_31d lab=f2_31}
C {lab_pin.sym} 2260 940 0 0 {name=lF2_31g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1020 0 0 {name=F2_32
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 990 0 1 {name=lF2_32t lab=f2_31}
C {lab_pin.sym} 2300 1020 0 1 {name=lF2_32b lab=legdrive}
C {lab_pin.sym} 2300 1050 0 1 {name=lF2_32d lab=f2_32}
C {lab_pin.sym} 2260 1020 0 0 {name=lF2_32g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1100 0 0 {name=F2_33
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1070 0 1 {name=lF2_33t lab=f2_32}
C {lab_pin.sym} 2300 1100 0 1 {name=lF2_33b lab=legdrive}
C {lab_pin.sym} 2300 1130 0 1 {name=lF2_33d lab=f2_33}
C {lab_pin.sym} 2260 1100 0 0 {name=lF2_33g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1180 0 0 {name=F2_34
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1150 0 1 {name=lF2_34t lab=f2_33}
C {lab_pin.sym} 2300 1180 0 1 {name=lF2_34b lab=legdrive}
C {lab_pin.sym} 2300 1210 0 1 {name=lF2_34d lab=f2_34}
C {lab_pin.sym} 2260 1180 0 0 {name=lF2_34g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1260 0 0 {name=F2_35
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1230 0 1 {name=lF2_35t lab=f2_34}
C {lab_pin.sym} 2300 1260 0 1 {name=lF2_35b lab=legdrive}
C {lab_pin.sym} 2300 1290 0 1 {name=lF2_35d lab=f2_35}
C {lab_pin.sym} 2260 1260 0 0 {name=lF2_35g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1340 0 0 {name=F2_36
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1310 0 1 {name=lF2_36t lab=f2_35}
C {lab_pin.sym} 2300 1340 0 1 {name=lF2_36b lab=legdrive}
C {lab_pin.sym} 2300 1370 0 1 {name=lF2_36d lab=f2_36}
C {lab_pin.sym} 2260 1340 0 0 {name=lF2_36g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1420 0 0 {name=F2_37
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1390 0 1 {name=lF2_37t lab=f2_36}
C {lab_pin.sym} 2300 1420 0 1 {name=lF2_37b lab=legdrive}
C {lab_pin.sym} 2300 1450 0 1 {name=lF2_37d lab=f2_37}
C {lab_pin.sym} 2260 1420 0 0 {name=lF2_37g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1500 0 0 {name=F2_38
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1470 0 1 {name=lF2_38t lab=f2_37}
C {lab_pin.sym} 2300 1500 0 1 {name=lF2_38b lab=legdrive}
C {lab_pin.sym} 2300 1530 0 1 {name=lF2_38d lab=f2_38}
C {lab_pin.sym} 2260 1500 0 0 {name=lF2_38g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1580 0 0 {name=F2_39
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2300 1550 0 1 {name=lF2_39t lab=f2_38}
C {lab_pin.sym} 2300 1580 0 1 {name=lF2_39b lab=legdrive}
C {lab_pin.sym} 2300 1610 0 1 {name=lF2_39d lab=f2_39}
C {lab_pin.sym} 2260 1580 0 0 {name=lF2_39g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 620 0 0 {name=F2_40
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 590 0 1 {name=lF2_40t lab=f2_39}
C {lab_pin.sym} 2460 620 0 1 {name=lF2_40b lab=legdrive}
C {lab_pin.sym} 2460 650 0 1 {name=lF2_40d lab=f2_40}
C {lab_pin.sym} 2420 620 0 0 {name=lF2_40g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 700 0 0 {name=F2_41
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 670 0 1 {name=lF2_41t lab=f2_40}
C {lab_pin.sym} 2460 700 0 1 {name=lF2_41b lab=legdrive}
C {lab_pin.sym} 2460 730 0 1 {name=lF2_41d lab=f2_41}
C {lab_pin.sym} 2420 700 0 0 {name=lF2_41g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 780 0 0 {name=F2_42
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 750 0 1 {name=lF2_42t lab=f2_41}
C {lab_pin.sym} 2460 780 0 1 {name=lF2_42b lab=legdrive}
C {lab_pin.sym} 2460 810 0 1 {name=lF2_42d lab=f2_42}
C {lab_pin.sym} 2420 780 0 0 {name=lF2_42g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 860 0 0 {name=F2_43
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 830 0 1 {name=lF2_43t lab=f2_42}
C {lab_pin.sym} 2460 860 0 1 {name=lF2_43b lab=legdrive}
C {lab_pin.sym} 2460 890 0 1 {name=lF2_43d lab=f2_43}
C {lab_pin.sym} 2420 860 0 0 {name=lF2_43g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 940 0 0 {name=F2_44
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 910 0 1 {name=lF2_44t lab=f2_43}
C {lab_pin.sym} 2460 940 0 1 {name=lF2_44b lab=legdrive}
C {lab_pin.sym} 2460 970 0 1 {name=lF2_44d lab=f2_44}
C {lab_pin.sym} 2420 940 0 0 {name=lF2_44g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1020 0 0 {name=F2_45
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 990 0 1 {name=lF2_45t lab=f2_44}
C {lab_pin.sym} 2460 1020 0 1 {name=lF2_45b lab=legdrive}
C {lab_pin.sym} 2460 1050 0 1 {name=lF2_45d lab=f2_45}
C {lab_pin.sym} 2420 1020 0 0 {name=lF2_45g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1100 0 0 {name=F2_46
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1070 0 1 {name=lF2_46t lab=f2_45}
C {lab_pin.sym} 2460 1100 0 1 {name=lF2_46b lab=legdrive}
C {lab_pin.sym} 2460 1130 0 1 {name=lF2_46d lab=f2_46}
C {lab_pin.sym} 2420 1100 0 0 {name=lF2_46g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1180 0 0 {name=F2_47
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1150 0 1 {name=lF2_47t lab=f2_46}
C {lab_pin.sym} 2460 1180 0 1 {name=lF2_47b lab=legdrive}
C {lab_pin.sym} 2460 1210 0 1 {name=lF2_47d lab=f2_47}
C {lab_pin.sym} 2420 1180 0 0 {name=lF2_47g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1260 0 0 {name=F2_48
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1230 0 1 {name=lF2_48t lab=f2_47}
C {lab_pin.sym} 2460 1260 0 1 {name=lF2_48b lab=legdrive}
C {lab_pin.sym} 2460 1290 0 1 {name=lF2_48d lab=f2_48}
C {lab_pin.sym} 2420 1260 0 0 {name=lF2_48g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1340 0 0 {name=F2_49
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1310 0 1 {name=lF2_49t lab=f2_48}
C {lab_pin.sym} 2460 1340 0 1 {name=lF2_49b lab=legdrive}
C {lab_pin.sym} 2460 1370 0 1 {name=lF2_49d lab=f2_49}
C {lab_pin.sym} 2420 1340 0 0 {name=lF2_49g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1420 0 0 {name=F2_50
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1390 0 1 {name=lF2_50t lab=f2_49}
C {lab_pin.sym} 2460 1420 0 1 {name=lF2_50b lab=legdrive}
C {lab_pin.sym} 2460 1450 0 1 {name=lF2_50d lab=f2_50}
C {lab_pin.sym} 2420 1420 0 0 {name=lF2_50g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1500 0 0 {name=F2_51
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1470 0 1 {name=lF2_51t lab=f2_50}
C {lab_pin.sym} 2460 1500 0 1 {name=lF2_51b lab=legdrive}
C {lab_pin.sym} 2460 1530 0 1 {name=lF2_51d lab=f2_51}
C {lab_pin.sym} 2420 1500 0 0 {name=lF2_51g lab=low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1580 0 0 {name=F2_52
l=2u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2460 1550 0 1 {name=lF2_52t lab=f2_51}
C {lab_pin.sym} 2460 1580 0 1 {name=lF2_52b lab=legdrive}
C {lab_pin.sym} 2460 1610 0 1 {name=lF2_52d lab=vss}
C {lab_pin.sym} 2420 1580 0 0 {name=lF2_52g lab=low}
