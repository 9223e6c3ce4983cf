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
w=8u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=avg_roof}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=avg_roof}
T {Roof diode, 8 fingers. Four times the
loads' width lifts avg_out about 40 mV
at ss, 0 C and 1.08 V, so NA1 stays
saturated at vout = 0.65 V} 1780 60 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 2360 430 0 1 {name=l73 lab=sa10}
C {lab_pin.sym} 2320 400 0 0 {name=l74 lab=nbias}
T {20 bias units in series. Twice the old
stack halves the tail and the comparator gm,
which puts the servo crossing at 14 to 18 Hz
at tt and ss_cold, below the filter corner} -40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NTA11
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=sa10}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l77 lab=sa11}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=NTA12
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 570 0 1 {name=l79 lab=sa11}
C {lab_pin.sym} 280 600 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 280 630 0 1 {name=l81 lab=sa12}
C {lab_pin.sym} 240 600 0 0 {name=l82 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=NTA13
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 570 0 1 {name=l83 lab=sa12}
C {lab_pin.sym} 540 600 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 540 630 0 1 {name=l85 lab=sa13}
C {lab_pin.sym} 500 600 0 0 {name=l86 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=NTA14
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 570 0 1 {name=l87 lab=sa13}
C {lab_pin.sym} 800 600 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 800 630 0 1 {name=l89 lab=sa14}
C {lab_pin.sym} 760 600 0 0 {name=l90 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=NTA15
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 570 0 1 {name=l91 lab=sa14}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1060 630 0 1 {name=l93 lab=sa15}
C {lab_pin.sym} 1020 600 0 0 {name=l94 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=NTA16
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 570 0 1 {name=l95 lab=sa15}
C {lab_pin.sym} 1320 600 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1320 630 0 1 {name=l97 lab=sa16}
C {lab_pin.sym} 1280 600 0 0 {name=l98 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=NTA17
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 570 0 1 {name=l99 lab=sa16}
C {lab_pin.sym} 1580 600 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1580 630 0 1 {name=l101 lab=sa17}
C {lab_pin.sym} 1540 600 0 0 {name=l102 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=NTA18
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 570 0 1 {name=l103 lab=sa17}
C {lab_pin.sym} 1840 600 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1840 630 0 1 {name=l105 lab=sa18}
C {lab_pin.sym} 1800 600 0 0 {name=l106 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=NTA19
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 570 0 1 {name=l107 lab=sa18}
C {lab_pin.sym} 2100 600 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2100 630 0 1 {name=l109 lab=sa19}
C {lab_pin.sym} 2060 600 0 0 {name=l110 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 600 0 0 {name=NTA20
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 570 0 1 {name=l111 lab=sa19}
C {lab_pin.sym} 2360 600 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2360 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l114 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=NCA1
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 770 0 1 {name=l115 lab=mirror_a}
C {lab_pin.sym} 20 800 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=l117 lab=tail_a}
C {lab_pin.sym} -20 800 0 0 {name=l118 lab=avg_ref}
T {Input pair 1/4, 2 mV of sigma,
works at negative V_GS} -40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=NCA2
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 770 0 1 {name=l119 lab=gate7}
C {lab_pin.sym} 280 800 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 280 830 0 1 {name=l121 lab=tail_a}
C {lab_pin.sym} 240 800 0 0 {name=l122 lab=avg_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=PCA1A
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 770 0 1 {name=l123 lab=xpca1_1}
C {lab_pin.sym} 540 800 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 540 830 0 1 {name=l125 lab=mirror_a}
C {lab_pin.sym} 500 800 0 0 {name=l126 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=PCA1B
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 770 0 1 {name=l127 lab=xpca1_2}
C {lab_pin.sym} 800 800 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 800 830 0 1 {name=l129 lab=xpca1_1}
C {lab_pin.sym} 760 800 0 0 {name=l130 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=PCA1C
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 770 0 1 {name=l131 lab=xpca1_3}
C {lab_pin.sym} 1060 800 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1060 830 0 1 {name=l133 lab=xpca1_2}
C {lab_pin.sym} 1020 800 0 0 {name=l134 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=PCA1D
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1320 800 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1320 830 0 1 {name=l137 lab=xpca1_3}
C {lab_pin.sym} 1280 800 0 0 {name=l138 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=PCA2A
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 770 0 1 {name=l139 lab=xpca2_1}
C {lab_pin.sym} 1580 800 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1580 830 0 1 {name=l141 lab=gate7}
C {lab_pin.sym} 1540 800 0 0 {name=l142 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=PCA2B
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 770 0 1 {name=l143 lab=xpca2_2}
C {lab_pin.sym} 1840 800 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1840 830 0 1 {name=l145 lab=xpca2_1}
C {lab_pin.sym} 1800 800 0 0 {name=l146 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=PCA2C
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 770 0 1 {name=l147 lab=xpca2_3}
C {lab_pin.sym} 2100 800 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 2100 830 0 1 {name=l149 lab=xpca2_2}
C {lab_pin.sym} 2060 800 0 0 {name=l150 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 800 0 0 {name=PCA2D
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2360 800 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 2360 830 0 1 {name=l153 lab=xpca2_3}
C {lab_pin.sym} 2320 800 0 0 {name=l154 lab=mirror_a}
T {Each load is four 0.15u/10u units in series. A single
0.15u/4u carried its own leakage at ff and 70 C,
so the comparator gain fell near 1 there} 480 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CS7A
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 0 1070 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l156 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=CS7B
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 260 1070 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 260 1130 0 0 {name=l158 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=CS7C
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 520 1070 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 520 1130 0 0 {name=l160 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=CS7D
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 780 1070 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 780 1130 0 0 {name=l162 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=CS7E
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1040 1070 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1040 1130 0 0 {name=l164 lab=gate7}
C {sg13g2_pr/cap_cmim.sym} 1300 1100 0 0 {name=CS7F
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1300 1070 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1300 1130 0 0 {name=l166 lab=gate7}
T {C_s, 6 units, 8.1 pF. The series
resistor side sits on vdd.} -40 1160 0 0 0.2 0.2 {}
T {Comparator B, gate5 rises when vout is below vgn} -40 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=NTB1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 1470 0 1 {name=l167 lab=tail_b}
C {lab_pin.sym} 20 1500 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 20 1530 0 1 {name=l169 lab=sb1}
C {lab_pin.sym} -20 1500 0 0 {name=l170 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1500 0 0 {name=NTB2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 1470 0 1 {name=l171 lab=sb1}
C {lab_pin.sym} 280 1500 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 280 1530 0 1 {name=l173 lab=sb2}
C {lab_pin.sym} 240 1500 0 0 {name=l174 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=NTB3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 1470 0 1 {name=l175 lab=sb2}
C {lab_pin.sym} 540 1500 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 540 1530 0 1 {name=l177 lab=sb3}
C {lab_pin.sym} 500 1500 0 0 {name=l178 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 0 {name=NTB4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 1470 0 1 {name=l179 lab=sb3}
C {lab_pin.sym} 800 1500 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 800 1530 0 1 {name=l181 lab=sb4}
C {lab_pin.sym} 760 1500 0 0 {name=l182 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=NTB5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 1470 0 1 {name=l183 lab=sb4}
C {lab_pin.sym} 1060 1500 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1060 1530 0 1 {name=l185 lab=sb5}
C {lab_pin.sym} 1020 1500 0 0 {name=l186 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=NTB6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 1470 0 1 {name=l187 lab=sb5}
C {lab_pin.sym} 1320 1500 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1320 1530 0 1 {name=l189 lab=sb6}
C {lab_pin.sym} 1280 1500 0 0 {name=l190 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=NTB7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 1470 0 1 {name=l191 lab=sb6}
C {lab_pin.sym} 1580 1500 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1580 1530 0 1 {name=l193 lab=sb7}
C {lab_pin.sym} 1540 1500 0 0 {name=l194 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1500 0 0 {name=NTB8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 1470 0 1 {name=l195 lab=sb7}
C {lab_pin.sym} 1840 1500 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1840 1530 0 1 {name=l197 lab=sb8}
C {lab_pin.sym} 1800 1500 0 0 {name=l198 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1500 0 0 {name=NTB9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 1470 0 1 {name=l199 lab=sb8}
C {lab_pin.sym} 2100 1500 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 2100 1530 0 1 {name=l201 lab=sb9}
C {lab_pin.sym} 2060 1500 0 0 {name=l202 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1500 0 0 {name=NTB10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 1470 0 1 {name=l203 lab=sb9}
C {lab_pin.sym} 2360 1500 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 2360 1530 0 1 {name=l205 lab=sb10}
C {lab_pin.sym} 2320 1500 0 0 {name=l206 lab=nbias}
T {20 bias units in series. Twice the old
stack halves the tail and the comparator gm,
which puts the servo crossing at 14 to 18 Hz
at tt and ss_cold, below the filter corner} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=NTB11
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 1670 0 1 {name=l207 lab=sb10}
C {lab_pin.sym} 20 1700 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 20 1730 0 1 {name=l209 lab=sb11}
C {lab_pin.sym} -20 1700 0 0 {name=l210 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1700 0 0 {name=NTB12
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 1670 0 1 {name=l211 lab=sb11}
C {lab_pin.sym} 280 1700 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 280 1730 0 1 {name=l213 lab=sb12}
C {lab_pin.sym} 240 1700 0 0 {name=l214 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=NTB13
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 1670 0 1 {name=l215 lab=sb12}
C {lab_pin.sym} 540 1700 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 540 1730 0 1 {name=l217 lab=sb13}
C {lab_pin.sym} 500 1700 0 0 {name=l218 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1700 0 0 {name=NTB14
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 1670 0 1 {name=l219 lab=sb13}
C {lab_pin.sym} 800 1700 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 800 1730 0 1 {name=l221 lab=sb14}
C {lab_pin.sym} 760 1700 0 0 {name=l222 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1700 0 0 {name=NTB15
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 1670 0 1 {name=l223 lab=sb14}
C {lab_pin.sym} 1060 1700 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1060 1730 0 1 {name=l225 lab=sb15}
C {lab_pin.sym} 1020 1700 0 0 {name=l226 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1700 0 0 {name=NTB16
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 1670 0 1 {name=l227 lab=sb15}
C {lab_pin.sym} 1320 1700 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 1320 1730 0 1 {name=l229 lab=sb16}
C {lab_pin.sym} 1280 1700 0 0 {name=l230 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1700 0 0 {name=NTB17
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 1670 0 1 {name=l231 lab=sb16}
C {lab_pin.sym} 1580 1700 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1580 1730 0 1 {name=l233 lab=sb17}
C {lab_pin.sym} 1540 1700 0 0 {name=l234 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1700 0 0 {name=NTB18
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 1670 0 1 {name=l235 lab=sb17}
C {lab_pin.sym} 1840 1700 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 1840 1730 0 1 {name=l237 lab=sb18}
C {lab_pin.sym} 1800 1700 0 0 {name=l238 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1700 0 0 {name=NTB19
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 1670 0 1 {name=l239 lab=sb18}
C {lab_pin.sym} 2100 1700 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 2100 1730 0 1 {name=l241 lab=sb19}
C {lab_pin.sym} 2060 1700 0 0 {name=l242 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1700 0 0 {name=NTB20
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 1670 0 1 {name=l243 lab=sb19}
C {lab_pin.sym} 2360 1700 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 2360 1730 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 2320 1700 0 0 {name=l246 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=NCB1
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 1870 0 1 {name=l247 lab=mirror_b}
C {lab_pin.sym} 20 1900 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 20 1930 0 1 {name=l249 lab=tail_b}
C {lab_pin.sym} -20 1900 0 0 {name=l250 lab=avg_out}
T {Input pair 1/4, 2 mV of sigma,
works at negative V_GS} -40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1900 0 0 {name=NCB2
l=4u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 1870 0 1 {name=l251 lab=gate5}
C {lab_pin.sym} 280 1900 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 280 1930 0 1 {name=l253 lab=tail_b}
C {lab_pin.sym} 240 1900 0 0 {name=l254 lab=avg_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1900 0 0 {name=PCB1A
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 1870 0 1 {name=l255 lab=xpcb1_1}
C {lab_pin.sym} 540 1900 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 540 1930 0 1 {name=l257 lab=mirror_b}
C {lab_pin.sym} 500 1900 0 0 {name=l258 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1900 0 0 {name=PCB1B
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 1870 0 1 {name=l259 lab=xpcb1_2}
C {lab_pin.sym} 800 1900 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 800 1930 0 1 {name=l261 lab=xpcb1_1}
C {lab_pin.sym} 760 1900 0 0 {name=l262 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1900 0 0 {name=PCB1C
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 1870 0 1 {name=l263 lab=xpcb1_3}
C {lab_pin.sym} 1060 1900 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 1060 1930 0 1 {name=l265 lab=xpcb1_2}
C {lab_pin.sym} 1020 1900 0 0 {name=l266 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=PCB1D
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 1870 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1320 1900 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 1320 1930 0 1 {name=l269 lab=xpcb1_3}
C {lab_pin.sym} 1280 1900 0 0 {name=l270 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1900 0 0 {name=PCB2A
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 1870 0 1 {name=l271 lab=xpcb2_1}
C {lab_pin.sym} 1580 1900 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 1580 1930 0 1 {name=l273 lab=gate5}
C {lab_pin.sym} 1540 1900 0 0 {name=l274 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1900 0 0 {name=PCB2B
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 1870 0 1 {name=l275 lab=xpcb2_2}
C {lab_pin.sym} 1840 1900 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 1840 1930 0 1 {name=l277 lab=xpcb2_1}
C {lab_pin.sym} 1800 1900 0 0 {name=l278 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1900 0 0 {name=PCB2C
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 1870 0 1 {name=l279 lab=xpcb2_3}
C {lab_pin.sym} 2100 1900 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 2100 1930 0 1 {name=l281 lab=xpcb2_2}
C {lab_pin.sym} 2060 1900 0 0 {name=l282 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1900 0 0 {name=PCB2D
l=10u
w=0.15u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 1870 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2360 1900 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 2360 1930 0 1 {name=l285 lab=xpcb2_3}
C {lab_pin.sym} 2320 1900 0 0 {name=l286 lab=mirror_b}
T {Each load is four 0.15u/10u units in series. A single
0.15u/4u carried its own leakage at ff and 70 C,
so the comparator gain fell near 1 there} 480 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CS5A
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 0 2170 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 0 2230 0 0 {name=l288 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 260 2200 0 0 {name=CS5B
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 260 2170 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 260 2230 0 0 {name=l290 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 520 2200 0 0 {name=CS5C
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 520 2170 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 520 2230 0 0 {name=l292 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 780 2200 0 0 {name=CS5D
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 780 2170 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 780 2230 0 0 {name=l294 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 1040 2200 0 0 {name=CS5E
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1040 2170 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1040 2230 0 0 {name=l296 lab=gate5}
C {sg13g2_pr/cap_cmim.sym} 1300 2200 0 0 {name=CS5F
model=cap_cmim
w=30u
l=30u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {lab_pin.sym} 1300 2170 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1300 2230 0 0 {name=l298 lab=gate5}
T {C_s, 6 units, 8.1 pF. The series
resistor side sits on vdd.} -40 2260 0 0 0.2 0.2 {}
T {Trim pair, N7 into trim and N5 out of it. front_end ties trim to vgn.} -40 2460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=NT_1
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 2570 0 1 {name=l299 lab=trim_tail}
C {lab_pin.sym} 20 2600 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 20 2630 0 1 {name=l301 lab=nt_1}
C {lab_pin.sym} -20 2600 0 0 {name=l302 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=NT_2
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 2570 0 1 {name=l303 lab=nt_1}
C {lab_pin.sym} 280 2600 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 280 2630 0 1 {name=l305 lab=nt_2}
C {lab_pin.sym} 240 2600 0 0 {name=l306 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=NT_3
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 2570 0 1 {name=l307 lab=nt_2}
C {lab_pin.sym} 540 2600 0 1 {name=l308 lab=vss}
C {lab_pin.sym} 540 2630 0 1 {name=l309 lab=nt_3}
C {lab_pin.sym} 500 2600 0 0 {name=l310 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=NT_4
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 2570 0 1 {name=l311 lab=nt_3}
C {lab_pin.sym} 800 2600 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 800 2630 0 1 {name=l313 lab=nt_4}
C {lab_pin.sym} 760 2600 0 0 {name=l314 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=NT_5
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 2570 0 1 {name=l315 lab=nt_4}
C {lab_pin.sym} 1060 2600 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 1060 2630 0 1 {name=l317 lab=nt_5}
C {lab_pin.sym} 1020 2600 0 0 {name=l318 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=NT_6
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 2570 0 1 {name=l319 lab=nt_5}
C {lab_pin.sym} 1320 2600 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 1320 2630 0 1 {name=l321 lab=nt_6}
C {lab_pin.sym} 1280 2600 0 0 {name=l322 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=NT_7
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 2570 0 1 {name=l323 lab=nt_6}
C {lab_pin.sym} 1580 2600 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 1580 2630 0 1 {name=l325 lab=nt_7}
C {lab_pin.sym} 1540 2600 0 0 {name=l326 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=NT_8
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 2570 0 1 {name=l327 lab=nt_7}
C {lab_pin.sym} 1840 2600 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 1840 2630 0 1 {name=l329 lab=nt_8}
C {lab_pin.sym} 1800 2600 0 0 {name=l330 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2600 0 0 {name=NT_9
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 2570 0 1 {name=l331 lab=nt_8}
C {lab_pin.sym} 2100 2600 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 2100 2630 0 1 {name=l333 lab=nt_9}
C {lab_pin.sym} 2060 2600 0 0 {name=l334 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2600 0 0 {name=NT_10
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 2570 0 1 {name=l335 lab=nt_9}
C {lab_pin.sym} 2360 2600 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 2360 2630 0 1 {name=l337 lab=nt_10}
C {lab_pin.sym} 2320 2600 0 0 {name=l338 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2600 0 0 {name=NT_11
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2620 2570 0 1 {name=l339 lab=nt_10}
C {lab_pin.sym} 2620 2600 0 1 {name=l340 lab=vss}
C {lab_pin.sym} 2620 2630 0 1 {name=l341 lab=nt_11}
C {lab_pin.sym} 2580 2600 0 0 {name=l342 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2600 0 0 {name=NT_12
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2880 2570 0 1 {name=l343 lab=nt_11}
C {lab_pin.sym} 2880 2600 0 1 {name=l344 lab=vss}
C {lab_pin.sym} 2880 2630 0 1 {name=l345 lab=nt_12}
C {lab_pin.sym} 2840 2600 0 0 {name=l346 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2600 0 0 {name=NT_13
l=0.13u
w=0.15u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 3140 2570 0 1 {name=l347 lab=nt_12}
C {lab_pin.sym} 3140 2600 0 1 {name=l348 lab=vss}
C {lab_pin.sym} 3140 2630 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 3100 2600 0 0 {name=l350 lab=vgn}
T {13 filter units in series on vgn, about three times
I_N1. The filter diode is a 40-stack of the same unit,
and three single units would carry about 170 times I_N1} -40 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=ND7
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 20 2870 0 1 {name=l351 lab=src7}
C {lab_pin.sym} 20 2900 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 20 2930 0 1 {name=l353 lab=trim_tail}
C {lab_pin.sym} -20 2900 0 0 {name=l354 lab=src7}
T {Diode degeneration halves
the trim gm} -40 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2900 0 0 {name=N7
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 280 2870 0 1 {name=l355 lab=drain7}
C {lab_pin.sym} 280 2900 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 280 2930 0 1 {name=l357 lab=src7}
C {lab_pin.sym} 240 2900 0 0 {name=l358 lab=gate7}
T {Minimum fingers, saturated with
gates near vdd by body effect} 220 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2900 0 0 {name=ND5
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 540 2870 0 1 {name=l359 lab=src5}
C {lab_pin.sym} 540 2900 0 1 {name=l360 lab=vss}
C {lab_pin.sym} 540 2930 0 1 {name=l361 lab=trim_tail}
C {lab_pin.sym} 500 2900 0 0 {name=l362 lab=src5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2900 0 0 {name=N5A
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 800 2870 0 1 {name=l363 lab=drain5}
C {lab_pin.sym} 800 2900 0 1 {name=l364 lab=vss}
C {lab_pin.sym} 800 2930 0 1 {name=l365 lab=src5}
C {lab_pin.sym} 760 2900 0 0 {name=l366 lab=gate5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2900 0 0 {name=P7D
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1060 2870 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 1060 2900 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} 1060 2930 0 1 {name=l369 lab=drain7}
C {lab_pin.sym} 1020 2900 0 0 {name=l370 lab=drain7}
T {Mirror 0.3/0.5 into vgn} 1000 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2900 0 0 {name=P7
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1320 2870 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1320 2900 0 1 {name=l372 lab=vdd}
C {lab_pin.sym} 1320 2930 0 1 {name=l373 lab=trim}
C {lab_pin.sym} 1280 2900 0 0 {name=l374 lab=drain7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2900 0 0 {name=P5D
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1580 2870 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 1580 2900 0 1 {name=l376 lab=vdd}
C {lab_pin.sym} 1580 2930 0 1 {name=l377 lab=drain5}
C {lab_pin.sym} 1540 2900 0 0 {name=l378 lab=drain5}
T {Mirror 0.3/0.5} 1520 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2900 0 0 {name=P5
l=0.5u
w=0.3u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 1840 2870 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1840 2900 0 1 {name=l380 lab=vdd}
C {lab_pin.sym} 1840 2930 0 1 {name=l381 lab=sink5}
C {lab_pin.sym} 1800 2900 0 0 {name=l382 lab=drain5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2900 0 0 {name=N5D
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2100 2870 0 1 {name=l383 lab=sink5}
C {lab_pin.sym} 2100 2900 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 2100 2930 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 2060 2900 0 0 {name=l386 lab=sink5}
T {Minimum length: N5 leaks 2 pA
when off, a long one 50 to 120 pA} 2040 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2900 0 0 {name=N5
l=0.13u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {lab_pin.sym} 2360 2870 0 1 {name=l387 lab=trim}
C {lab_pin.sym} 2360 2900 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 2360 2930 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 2320 2900 0 0 {name=l390 lab=sink5}
