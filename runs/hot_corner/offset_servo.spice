* offset_servo: vout averager, two 5T comparators, trim stage into vgn
.subckt offset_servo vdd vss vout vgn trim vbp
XPB nbias vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XNB nbias nbias vss vss sg13_lv_nmos w=3u l=0.13u ng=20
XNAT avg_tail nbias vss vss sg13_lv_nmos w=3u l=0.13u ng=20
XNA1 avg_out vout avg_tail vss sg13_lv_nmos w=1u l=1u ng=1
XNA2 avg_ref vgn avg_tail vss sg13_lv_nmos w=1u l=1u ng=1
XPA1 avg_out avg_out avg_roof vdd sg13_lv_pmos w=1u l=2u ng=1
XPA2 avg_ref avg_ref avg_roof vdd sg13_lv_pmos w=1u l=2u ng=1
* Roof at four times the width lifts avg_out about 40 mV at ss 0 C, so XNA1 stays saturated at 0.65 V
XPAR avg_roof avg_roof vdd vdd sg13_lv_pmos w=8u l=2u ng=8
XCA avg_out avg_ref cap_cmim w=30u l=30u
XNCA1 mirror_a avg_ref tail_a vss sg13_lv_nmos w=1u l=4u ng=1
XNCA2 gate7 avg_out tail_a vss sg13_lv_nmos w=1u l=4u ng=1
* Four 0.15u/10u units in series, because one 0.15u/4u leaks about its own 8 pA at ff 70 C
XPCA1A mirror_a mirror_a xpca1_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA1B xpca1_1 mirror_a xpca1_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA1C xpca1_2 mirror_a xpca1_3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA1D xpca1_3 mirror_a vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA2A gate7 mirror_a xpca2_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA2B xpca2_1 mirror_a xpca2_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA2C xpca2_2 mirror_a xpca2_3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCA2D xpca2_3 mirror_a vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XCS7A vdd gate7 cap_cmim w=30u l=30u
XCS7B vdd gate7 cap_cmim w=30u l=30u
XCS7C vdd gate7 cap_cmim w=30u l=30u
XCS7D vdd gate7 cap_cmim w=30u l=30u
XCS7E vdd gate7 cap_cmim w=30u l=30u
XCS7F vdd gate7 cap_cmim w=30u l=30u
XNCB1 mirror_b avg_out tail_b vss sg13_lv_nmos w=1u l=4u ng=1
XNCB2 gate5 avg_ref tail_b vss sg13_lv_nmos w=1u l=4u ng=1
XPCB1A mirror_b mirror_b xpcb1_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB1B xpcb1_1 mirror_b xpcb1_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB1C xpcb1_2 mirror_b xpcb1_3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB1D xpcb1_3 mirror_b vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB2A gate5 mirror_b xpcb2_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB2B xpcb2_1 mirror_b xpcb2_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB2C xpcb2_2 mirror_b xpcb2_3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPCB2D xpcb2_3 mirror_b vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XCS5A vdd gate5 cap_cmim w=30u l=30u
XCS5B vdd gate5 cap_cmim w=30u l=30u
XCS5C vdd gate5 cap_cmim w=30u l=30u
XCS5D vdd gate5 cap_cmim w=30u l=30u
XCS5E vdd gate5 cap_cmim w=30u l=30u
XCS5F vdd gate5 cap_cmim w=30u l=30u
XND7 src7 src7 trim_tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7 drain7 gate7 src7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XND5 src5 src5 trim_tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5A drain5 gate5 src5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP7D drain7 drain7 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XP7 trim drain7 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XP5D drain5 drain5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XP5 sink5 drain5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XN5D sink5 sink5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5 trim sink5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* comparator tails, 20-stacks
* The long tails halve the comparators' gm, which puts the servo's crossing
* below the filter corner at every level.
XNTA1 tail_a nbias sa1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA2 sa1 nbias sa2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA3 sa2 nbias sa3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA4 sa3 nbias sa4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA5 sa4 nbias sa5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA6 sa5 nbias sa6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA7 sa6 nbias sa7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA8 sa7 nbias sa8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA9 sa8 nbias sa9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA10 sa9 nbias sa10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA11 sa10 nbias sa11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA12 sa11 nbias sa12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA13 sa12 nbias sa13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA14 sa13 nbias sa14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA15 sa14 nbias sa15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA16 sa15 nbias sa16 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA17 sa16 nbias sa17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA18 sa17 nbias sa18 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA19 sa18 nbias sa19 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTA20 sa19 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB1 tail_b nbias sb1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB2 sb1 nbias sb2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB3 sb2 nbias sb3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB4 sb3 nbias sb4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB5 sb4 nbias sb5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB6 sb5 nbias sb6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB7 sb6 nbias sb7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB8 sb7 nbias sb8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB9 sb8 nbias sb9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB10 sb9 nbias sb10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB11 sb10 nbias sb11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB12 sb11 nbias sb12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB13 sb12 nbias sb13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB14 sb13 nbias sb14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB15 sb14 nbias sb15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB16 sb15 nbias sb16 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB17 sb16 nbias sb17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB18 sb17 nbias sb18 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB19 sb18 nbias sb19 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNTB20 sb19 nbias vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* trim tail, a 6-stack of the filter unit, about six times I_N1
* A stack of the filter's unit tracks the 40-stack N1; three single units
* would carry about 170 times its current.
XNT_1 trim_tail vgn nt_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNT_2 nt_1 vgn nt_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNT_3 nt_2 vgn nt_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNT_4 nt_3 vgn nt_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNT_5 nt_4 vgn nt_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNT_6 nt_5 vgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* C_s, twelve units per comparator with the six above
XCS7G vdd gate7 cap_cmim w=30u l=30u
XCS7H vdd gate7 cap_cmim w=30u l=30u
XCS7I vdd gate7 cap_cmim w=30u l=30u
XCS7J vdd gate7 cap_cmim w=30u l=30u
XCS7K vdd gate7 cap_cmim w=30u l=30u
XCS7L vdd gate7 cap_cmim w=30u l=30u
XCS5G vdd gate5 cap_cmim w=30u l=30u
XCS5H vdd gate5 cap_cmim w=30u l=30u
XCS5I vdd gate5 cap_cmim w=30u l=30u
XCS5J vdd gate5 cap_cmim w=30u l=30u
XCS5K vdd gate5 cap_cmim w=30u l=30u
XCS5L vdd gate5 cap_cmim w=30u l=30u
.ends
