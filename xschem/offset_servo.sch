v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset servo. Every instance drops m from the symbol format, because all ratios are built from ng fingers or from fingers in series.} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -360 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -160 0 0 {name=p3 lab=vout}
C {ipin.sym} -360 -120 0 0 {name=p4 lab=vgn}
C {opin.sym} -360 -80 0 0 {name=p5 lab=trim}
C {ipin.sym} -360 -40 0 0 {name=p6 lab=vbp}
T {Bias and averager} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PB
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vbp}
T {One reference finger on vbp, 0.5 nA} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=NB
l=0.13u
w=3u
ng=20
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=nbias}
T {20 minimum fingers, 25 pA each.
Minimum length leaks least.} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=NAT
l=0.13u
w=3u
ng=20
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=avg_tail}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=nbias}
T {Averager tail, 20 fingers, 0.5 nA} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=NA1
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=avg_out}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=avg_tail}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=vout}
T {Averager pair, 1/1 for 3.9 mV
of sigma with a few fF on vout} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=NA2
l=1u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=avg_ref}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=avg_tail}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vgn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=PA1
l=2u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=avg_roof}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=avg_out}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=avg_out}
T {Diode loads 1/2 give the log
of each branch current} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=PA2
l=2u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=avg_roof}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=avg_ref}
C {lab_pin.sym} 1540 0 0 0 {name=l28 lab=avg_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=PAR
l=2u
w=2u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=avg_roof}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=avg_roof}
T {Roof diode, 2 fingers, drops the
loads to 0.82 V for the comparators} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CA
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 2080 -30 0 0 {name=l33 lab=avg_out}
C {lab_pin.sym} 2080 30 0 0 {name=l34 lab=avg_ref}
T {1.35 pF across the loads,
corner near 600 Hz} 2040 60 0 0 0.2 0.2 {}
T {Comparator A, gate7 rises when vout is above vgn} -40 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=NTA1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=tail_a}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l37 lab=sa1}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=nbias}
T {Ten bias fingers in series,
2.5 pA tail} -40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=NTA2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 370 0 1 {name=l39 lab=sa1}
C {lab_pin.sym} 280 400 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 280 430 0 1 {name=l41 lab=sa2}
C {lab_pin.sym} 240 400 0 0 {name=l42 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=NTA3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 370 0 1 {name=l43 lab=sa2}
C {lab_pin.sym} 540 400 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 540 430 0 1 {name=l45 lab=sa3}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=NTA4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 370 0 1 {name=l47 lab=sa3}
C {lab_pin.sym} 800 400 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 800 430 0 1 {name=l49 lab=sa4}
C {lab_pin.sym} 760 400 0 0 {name=l50 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=NTA5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 370 0 1 {name=l51 lab=sa4}
C {lab_pin.sym} 1060 400 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1060 430 0 1 {name=l53 lab=sa5}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=NTA6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 370 0 1 {name=l55 lab=sa5}
C {lab_pin.sym} 1320 400 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1320 430 0 1 {name=l57 lab=sa6}
C {lab_pin.sym} 1280 400 0 0 {name=l58 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=NTA7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 370 0 1 {name=l59 lab=sa6}
C {lab_pin.sym} 1580 400 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1580 430 0 1 {name=l61 lab=sa7}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=NTA8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 370 0 1 {name=l63 lab=sa7}
C {lab_pin.sym} 1840 400 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1840 430 0 1 {name=l65 lab=sa8}
C {lab_pin.sym} 1800 400 0 0 {name=l66 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=NTA9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 370 0 1 {name=l67 lab=sa8}
C {lab_pin.sym} 2100 400 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2100 430 0 1 {name=l69 lab=sa9}
C {lab_pin.sym} 2060 400 0 0 {name=l70 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 400 0 0 {name=NTA10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 370 0 1 {name=l71 lab=sa9}
C {lab_pin.sym} 2360 400 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2360 430 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l74 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=NCA1
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2620 370 0 1 {name=l75 lab=mirror_a}
C {lab_pin.sym} 2620 400 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2620 430 0 1 {name=l77 lab=tail_a}
C {lab_pin.sym} 2580 400 0 0 {name=l78 lab=avg_ref}
T {Input pair 1/4, 2 mV of sigma,
works at negative V_GS} 2560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 400 0 0 {name=NCA2
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2880 370 0 1 {name=l79 lab=gate7}
C {lab_pin.sym} 2880 400 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2880 430 0 1 {name=l81 lab=tail_a}
C {lab_pin.sym} 2840 400 0 0 {name=l82 lab=avg_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 400 0 0 {name=PCA1
l=4u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 3140 370 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3140 400 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3140 430 0 1 {name=l85 lab=mirror_a}
C {lab_pin.sym} 3100 400 0 0 {name=l86 lab=mirror_a}
T {Narrow long loads stay saturated
at 1 pA, which sets the DC gain} 3080 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 400 0 0 {name=PCA2
l=4u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 3400 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3400 400 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 3400 430 0 1 {name=l89 lab=gate7}
C {lab_pin.sym} 3360 400 0 0 {name=l90 lab=mirror_a}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CS7A
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 0 770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l92 lab=gate7}
T {C_s, 6 units, 8.1 pF. The series
resistor side sits on vdd.} -40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=CS7B
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 260 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 260 830 0 0 {name=l94 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CS7C
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 520 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l96 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CS7D
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 780 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 830 0 0 {name=l98 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CS7E
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1040 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1040 830 0 0 {name=l100 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CS7F
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1300 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1300 830 0 0 {name=l102 lab=gate7}
T {Comparator B, gate5 rises when vout is below vgn} -40 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NTB1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 1170 0 1 {name=l103 lab=tail_b}
C {lab_pin.sym} 20 1200 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l105 lab=sb1}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=nbias}
T {Ten bias fingers in series,
2.5 pA tail} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=NTB2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 1170 0 1 {name=l107 lab=sb1}
C {lab_pin.sym} 280 1200 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 280 1230 0 1 {name=l109 lab=sb2}
C {lab_pin.sym} 240 1200 0 0 {name=l110 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=NTB3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 1170 0 1 {name=l111 lab=sb2}
C {lab_pin.sym} 540 1200 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 540 1230 0 1 {name=l113 lab=sb3}
C {lab_pin.sym} 500 1200 0 0 {name=l114 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=NTB4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 1170 0 1 {name=l115 lab=sb3}
C {lab_pin.sym} 800 1200 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 800 1230 0 1 {name=l117 lab=sb4}
C {lab_pin.sym} 760 1200 0 0 {name=l118 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=NTB5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 1170 0 1 {name=l119 lab=sb4}
C {lab_pin.sym} 1060 1200 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1060 1230 0 1 {name=l121 lab=sb5}
C {lab_pin.sym} 1020 1200 0 0 {name=l122 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=NTB6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 1170 0 1 {name=l123 lab=sb5}
C {lab_pin.sym} 1320 1200 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1320 1230 0 1 {name=l125 lab=sb6}
C {lab_pin.sym} 1280 1200 0 0 {name=l126 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=NTB7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 1170 0 1 {name=l127 lab=sb6}
C {lab_pin.sym} 1580 1200 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1580 1230 0 1 {name=l129 lab=sb7}
C {lab_pin.sym} 1540 1200 0 0 {name=l130 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=NTB8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 1170 0 1 {name=l131 lab=sb7}
C {lab_pin.sym} 1840 1200 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1840 1230 0 1 {name=l133 lab=sb8}
C {lab_pin.sym} 1800 1200 0 0 {name=l134 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=NTB9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 1170 0 1 {name=l135 lab=sb8}
C {lab_pin.sym} 2100 1200 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2100 1230 0 1 {name=l137 lab=sb9}
C {lab_pin.sym} 2060 1200 0 0 {name=l138 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1200 0 0 {name=NTB10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 1170 0 1 {name=l139 lab=sb9}
C {lab_pin.sym} 2360 1200 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2360 1230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2320 1200 0 0 {name=l142 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=NCB1
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2620 1170 0 1 {name=l143 lab=mirror_b}
C {lab_pin.sym} 2620 1200 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2620 1230 0 1 {name=l145 lab=tail_b}
C {lab_pin.sym} 2580 1200 0 0 {name=l146 lab=avg_out}
T {Input pair 1/4, 2 mV of sigma} 2560 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1200 0 0 {name=NCB2
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2880 1170 0 1 {name=l147 lab=gate5}
C {lab_pin.sym} 2880 1200 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2880 1230 0 1 {name=l149 lab=tail_b}
C {lab_pin.sym} 2840 1200 0 0 {name=l150 lab=avg_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1200 0 0 {name=PCB1
l=4u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 3140 1170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 3140 1200 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 3140 1230 0 1 {name=l153 lab=mirror_b}
C {lab_pin.sym} 3100 1200 0 0 {name=l154 lab=mirror_b}
T {Loads 0.15/4, as comparator A} 3080 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1200 0 0 {name=PCB2
l=4u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 3400 1170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3400 1200 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 3400 1230 0 1 {name=l157 lab=gate5}
C {lab_pin.sym} 3360 1200 0 0 {name=l158 lab=mirror_b}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CS5A
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 0 1570 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 0 1630 0 0 {name=l160 lab=gate5}
T {C_s, 6 units, 8.1 pF} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=CS5B
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 260 1570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 260 1630 0 0 {name=l162 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=CS5C
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 520 1570 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 520 1630 0 0 {name=l164 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=CS5D
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 780 1570 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 780 1630 0 0 {name=l166 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=CS5E
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1040 1570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1040 1630 0 0 {name=l168 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 1300 1600 0 0 {name=CS5F
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1300 1570 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1300 1630 0 0 {name=l170 lab=gate5}
T {Trim pair, N7 into trim and N5 out of it. front_end ties trim to vgn.} -40 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=NT
l=0.13u
w=0.9u
ng=3
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 1970 0 1 {name=l171 lab=trim_tail}
C {lab_pin.sym} 20 2000 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 20 2030 0 1 {name=l173 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l174 lab=vgn}
T {Three N1 fingers on vgn: the standing
currents track I_N1. Two fingers left a
die with N2/N1 at 4.4 instead of 13 out
of range, since the law no longer acts
through vgn; four slowed start-up to 20 ms.} -40 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=ND7
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 1970 0 1 {name=l175 lab=src7}
C {lab_pin.sym} 280 2000 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 280 2030 0 1 {name=l177 lab=trim_tail}
C {lab_pin.sym} 240 2000 0 0 {name=l178 lab=src7}
T {Diode degeneration halves
the trim gm} 220 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=N7
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 1970 0 1 {name=l179 lab=drain7}
C {lab_pin.sym} 540 2000 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 540 2030 0 1 {name=l181 lab=src7}
C {lab_pin.sym} 500 2000 0 0 {name=l182 lab=gate7}
T {Minimum fingers, saturated with
gates near vdd by body effect} 480 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2000 0 0 {name=ND5
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 1970 0 1 {name=l183 lab=src5}
C {lab_pin.sym} 800 2000 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 800 2030 0 1 {name=l185 lab=trim_tail}
C {lab_pin.sym} 760 2000 0 0 {name=l186 lab=src5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=N5A
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 1970 0 1 {name=l187 lab=drain5}
C {lab_pin.sym} 1060 2000 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1060 2030 0 1 {name=l189 lab=src5}
C {lab_pin.sym} 1020 2000 0 0 {name=l190 lab=gate5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=P7D
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 1970 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1320 2000 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1320 2030 0 1 {name=l193 lab=drain7}
C {lab_pin.sym} 1280 2000 0 0 {name=l194 lab=drain7}
T {Mirror 0.3/0.5 into vgn} 1260 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2000 0 0 {name=P7
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 1970 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1580 2000 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1580 2030 0 1 {name=l197 lab=trim}
C {lab_pin.sym} 1540 2000 0 0 {name=l198 lab=drain7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=P5D
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 1970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1840 2000 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1840 2030 0 1 {name=l201 lab=drain5}
C {lab_pin.sym} 1800 2000 0 0 {name=l202 lab=drain5}
T {Mirror 0.3/0.5} 1780 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2000 0 0 {name=P5
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 1970 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2100 2000 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 2100 2030 0 1 {name=l205 lab=sink5}
C {lab_pin.sym} 2060 2000 0 0 {name=l206 lab=drain5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2000 0 0 {name=N5D
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 1970 0 1 {name=l207 lab=sink5}
C {lab_pin.sym} 2360 2000 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 2360 2030 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2320 2000 0 0 {name=l210 lab=sink5}
T {Minimum length: N5 leaks 2 pA
when off, a long one 50 to 120 pA} 2300 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2000 0 0 {name=N5
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2620 1970 0 1 {name=l211 lab=trim}
C {lab_pin.sym} 2620 2000 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 2620 2030 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2580 2000 0 0 {name=l214 lab=sink5}
