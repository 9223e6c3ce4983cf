* output_buffer, 5T follower with a stacked NMOS input pair
.subckt output_buffer vdd vss vp vn out vbp

* tail bias, 4 nA from vbp
XPB bias vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=8
* Min-length units in a stack of four, because a long NMOS diode sits at V_GS near 0 at ff 70 C
XNB1 bias bias nb1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XNB2 nb1 bias nb2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XNB3 nb2 bias nb3 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XNB4 nb3 bias vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2

* tail, 13 times the diode (52 nA)
XNT1 tail bias nt1 vss sg13_lv_nmos w=7.8u l=0.13u ng=26
XNT2 nt1 bias nt2 vss sg13_lv_nmos w=7.8u l=0.13u ng=26
XNT3 nt2 bias nt3 vss sg13_lv_nmos w=7.8u l=0.13u ng=26
XNT4 nt3 bias vss vss sg13_lv_nmos w=7.8u l=0.13u ng=26

* input pair, two 8u/2u in series per side
* Long and wide for a V_GS of 35 to 55 mV at ff 70 C, which leaves the tail 83 mV at a 0.12 V input
* The lower device of each stack sits at a small V_DS, which halves the pull of XN1's 1 V drain on out - in at ff_hot
XN1A mirror vp pair1 vss sg13_lv_nmos w=8u l=2u ng=8
XN1B pair1 vp tail vss sg13_lv_nmos w=8u l=2u ng=8
XN2A out vn pair2 vss sg13_lv_nmos w=8u l=2u ng=8
XN2B pair2 vn tail vss sg13_lv_nmos w=8u l=2u ng=8

* load mirror, wide for a low V_SG, which leaves the pair 0.13 V at a 0.90 V input at ss 0 C
XP1 mirror mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=16
XP2 out mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=16
.ends
