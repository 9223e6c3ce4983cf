* mendrange front end as drawn: the core with every loop tied, and no
* estimated wire loads, since the drawn top brings its own
.subckt front_end vdd vss pd ibias out
xcore vdd vss pd ibias out vgn vout vsh vsh leg leg vout vgn out front_end_core
.ends
