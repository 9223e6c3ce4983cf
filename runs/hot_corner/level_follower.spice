* level_follower: source follower with its current-source load
.subckt level_follower vdd vss vbp in out
* 20 nA load, 40 bias fingers
XB out vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=40
* follower, four units of the law's 0.3u/2u at 5 nA each
XF vss in out out sg13_lv_pmos w=1.2u l=2u ng=4
.ends
