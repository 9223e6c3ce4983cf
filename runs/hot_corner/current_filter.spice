* current_filter: stacked N1 diode, N2 sink, filter and output capacitors
.subckt current_filter vdd vss vgn vout

* N1, a 40-stack of 0.15u/0.13u units on one gate
* The stack lifts vgn by about n U_T ln 40, to 0.19 V at 0.27 nA at ff_hot.
XN1_1 vgn vgn n1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_2 n1_1 vgn n1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_3 n1_2 vgn n1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_4 n1_3 vgn n1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_5 n1_4 vgn n1_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_6 n1_5 vgn n1_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_7 n1_6 vgn n1_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_8 n1_7 vgn n1_8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_9 n1_8 vgn n1_9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_10 n1_9 vgn n1_10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_11 n1_10 vgn n1_11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_12 n1_11 vgn n1_12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_13 n1_12 vgn n1_13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_14 n1_13 vgn n1_14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_15 n1_14 vgn n1_15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_16 n1_15 vgn n1_16 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_17 n1_16 vgn n1_17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_18 n1_17 vgn n1_18 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_19 n1_18 vgn n1_19 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_20 n1_19 vgn n1_20 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_21 n1_20 vgn n1_21 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_22 n1_21 vgn n1_22 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_23 n1_22 vgn n1_23 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_24 n1_23 vgn n1_24 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_25 n1_24 vgn n1_25 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_26 n1_25 vgn n1_26 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_27 n1_26 vgn n1_27 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_28 n1_27 vgn n1_28 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_29 n1_28 vgn n1_29 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_30 n1_29 vgn n1_30 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_31 n1_30 vgn n1_31 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_32 n1_31 vgn n1_32 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_33 n1_32 vgn n1_33 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_34 n1_33 vgn n1_34 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_35 n1_34 vgn n1_35 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_36 n1_35 vgn n1_36 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_37 n1_36 vgn n1_37 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_38 n1_37 vgn n1_38 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_39 n1_38 vgn n1_39 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1_40 n1_39 vgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* N2, five units of the same width (A2/A1 = 300)
* A 0.15u unit sinks 44 to 64 times the stack over the corners, a 0.3u unit 33 to 104.
XN2 vout vgn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=5

* N4 fast charge
* A 10-stack, because a single unit leaks 157 pA at V_GS = 0 at 70 C.
XN4_1 vdd vout n4_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_2 n4_1 vout n4_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_3 n4_2 vout n4_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_4 n4_3 vout n4_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_5 n4_4 vout n4_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_6 n4_5 vout n4_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_7 n4_6 vout n4_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_8 n4_7 vout n4_8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_9 n4_8 vout n4_9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4_10 n4_9 vout vgn vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* N6 fast pull-down from vgn to vout, stacked for the same reason
XN6_1 vgn vgn n6_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_2 n6_1 vgn n6_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_3 n6_2 vgn n6_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_4 n6_3 vgn n6_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_5 n6_4 vgn n6_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_6 n6_5 vgn n6_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_7 n6_6 vgn n6_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_8 n6_7 vgn n6_8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_9 n6_8 vgn n6_9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6_10 n6_9 vgn vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* filter capacitor
XC1 vgn vss cap_cmim w=30u l=30u
XC2 vgn vss cap_cmim w=30u l=30u
XC3 vgn vss cap_cmim w=30u l=30u
XC4 vgn vss cap_cmim w=30u l=30u
XC5 vgn vss cap_cmim w=30u l=30u
XC6 vgn vss cap_cmim w=30u l=30u
XC7 vgn vss cap_cmim w=30u l=30u
XC8 vgn vss cap_cmim w=30u l=30u
XC9 vgn vss cap_cmim w=30u l=30u
XC10 vgn vss cap_cmim w=30u l=30u
XC11 vgn vss cap_cmim w=30u l=30u
XC12 vgn vss cap_cmim w=30u l=30u
XC13 vgn vss cap_cmim w=30u l=30u
XC14 vgn vss cap_cmim w=30u l=30u
XC15 vgn vss cap_cmim w=30u l=30u
XC16 vgn vss cap_cmim w=30u l=30u
XC17 vgn vss cap_cmim w=30u l=30u
XC18 vgn vss cap_cmim w=30u l=30u
XC19 vgn vss cap_cmim w=30u l=30u
XC20 vgn vss cap_cmim w=30u l=30u
XC21 vgn vss cap_cmim w=30u l=30u
XC22 vgn vss cap_cmim w=30u l=30u
XC23 vgn vss cap_cmim w=30u l=30u

* output capacitor, about 4 pF, for a 4 nA gain near 60 mV/nA
XCO1 vout vss cap_cmim w=30u l=30u
XCO2 vout vss cap_cmim w=30u l=30u
XCO3 vout vss cap_cmim w=30u l=30u
.ends
