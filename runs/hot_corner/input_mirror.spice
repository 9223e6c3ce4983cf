* input_mirror: P0 diode, P1 and P2 copies, bypass leg and its cube law
.subckt input_mirror vdd vss pd vgn vout vsh mid vbp legdrive leggate

* mirror, one unit U = 0.3u/2u throughout
XP0 pd pd vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_1 p1_1 pd vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_2 p1_2 pd p1_1 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_3 p1_3 pd p1_2 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_4 p1_4 pd p1_3 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_5 p1_5 pd p1_4 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_6 p1_6 pd p1_5 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_7 p1_7 pd p1_6 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_8 p1_8 pd p1_7 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_9 p1_9 pd p1_8 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_10 p1_10 pd p1_9 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_11 p1_11 pd p1_10 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_12 p1_12 pd p1_11 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_13 p1_13 pd p1_12 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_14 p1_14 pd p1_13 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP1_15 vgn pd p1_14 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XP2 vout pd vdd vdd sg13_lv_pmos w=6u l=2u ng=20

* bypass leg at P0's density at 4 uA (r_max = 30)
* Units this long leak 22 pA each at ff and 70 C, so 30 of them stay under
* a fifth of the 4 nA input only with the gate pinned at vdd.
XLEG pd leggate vdd vdd sg13_lv_pmos w=9u l=2u ng=30
XC1 pd legdrive cap_cmim w=30u l=30u
XC2 pd legdrive cap_cmim w=30u l=30u
XC3 pd legdrive cap_cmim w=30u l=30u
XC4 pd legdrive cap_cmim w=30u l=30u

* copies of P0 for the law
XPC1 copy pd vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_1 pc2_1 pd vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_2 pc2_2 pd pc2_1 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_3 pc2_3 pd pc2_2 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_4 pc2_4 pd pc2_3 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_5 pc2_5 pd pc2_4 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_6 pc2_6 pd pc2_5 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_7 pc2_7 pd pc2_6 vdd sg13_lv_pmos w=0.3u l=2u ng=1
XPC2_8 mid pd pc2_7 vdd sg13_lv_pmos w=0.3u l=2u ng=1

* turnaround, four minimum units in series per side
* The stack keeps the sinks within about 15% of the copy at ff_hot, where
* their drains sit 0.5 V above the diode's; two in series read 50% high.
XNM1 copy copy nm1 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNM2 nm1 copy nm2 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNM3 nm2 copy nm3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNM4 nm3 copy vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNS1 vsh copy ns1 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNS2 ns1 copy ns2 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNS3 ns2 copy ns3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNS4 ns3 copy vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8
XNT1 low copy nt1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNT2 nt1 copy nt2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNT3 nt2 copy nt3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNT4 nt3 copy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* two drops at 1/8 of P0's density, so vsh stays above 0.25 V at ss_cold
XD1 s1 s1 vdd vdd sg13_lv_pmos w=2.4u l=2u ng=8
XD2 vsh vsh s1 s1 sg13_lv_pmos w=2.4u l=2u ng=8

* third drop at P0's density, on 1/8 of the copy
* D3 runs at P0's density so that its moderate inversion at 4 uA cancels
* P0's. The branch carries 1/8 of the copy so that the PC2 to NT error
* stays small against the follower's 20 nA.
XD3_1 d3_1 low mid mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_2 d3_2 low d3_1 mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_3 d3_3 low d3_2 mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_4 d3_4 low d3_3 mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_5 d3_5 low d3_4 mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_6 d3_6 low d3_5 mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_7 d3_7 low d3_6 mid sg13_lv_pmos w=0.3u l=2u ng=1
XD3_8 low low d3_7 mid sg13_lv_pmos w=0.3u l=2u ng=1

* leg drive, 0.5 nA follower
* F2 is 52 units in series so that its V_SG at 0.5 nA exceeds the drop of
* D3 at 4 nA input. It then starves and XB2 pins the leg gate within about
* 12 mV of vdd at ff_hot. A shorter F2 at more current pins no better and
* drives legdrive hard enough that the coupling units lift the 4 nA
* carrier at pd by up to two times near 6 kHz.
XB2 legdrive vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XF2_1 f2_1 low legdrive legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_2 f2_2 low f2_1 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_3 f2_3 low f2_2 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_4 f2_4 low f2_3 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_5 f2_5 low f2_4 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_6 f2_6 low f2_5 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_7 f2_7 low f2_6 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_8 f2_8 low f2_7 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_9 f2_9 low f2_8 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_10 f2_10 low f2_9 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_11 f2_11 low f2_10 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_12 f2_12 low f2_11 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_13 f2_13 low f2_12 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_14 f2_14 low f2_13 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_15 f2_15 low f2_14 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_16 f2_16 low f2_15 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_17 f2_17 low f2_16 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_18 f2_18 low f2_17 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_19 f2_19 low f2_18 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_20 f2_20 low f2_19 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_21 f2_21 low f2_20 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_22 f2_22 low f2_21 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_23 f2_23 low f2_22 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_24 f2_24 low f2_23 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_25 f2_25 low f2_24 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_26 f2_26 low f2_25 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_27 f2_27 low f2_26 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_28 f2_28 low f2_27 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_29 f2_29 low f2_28 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_30 f2_30 low f2_29 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_31 f2_31 low f2_30 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_32 f2_32 low f2_31 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_33 f2_33 low f2_32 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_34 f2_34 low f2_33 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_35 f2_35 low f2_34 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_36 f2_36 low f2_35 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_37 f2_37 low f2_36 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_38 f2_38 low f2_37 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_39 f2_39 low f2_38 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_40 f2_40 low f2_39 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_41 f2_41 low f2_40 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_42 f2_42 low f2_41 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_43 f2_43 low f2_42 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_44 f2_44 low f2_43 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_45 f2_45 low f2_44 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_46 f2_46 low f2_45 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_47 f2_47 low f2_46 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_48 f2_48 low f2_47 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_49 f2_49 low f2_48 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_50 f2_50 low f2_49 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_51 f2_51 low f2_50 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
XF2_52 vss low f2_51 legdrive sg13_lv_pmos w=0.3u l=2u ng=1
.ends
