* mendrange front end with the estimated loads of the wires between cells
* the core beside this file, wherever the including deck sits
.include front_end_core.spice

* estimated wire loads of the long nets, until the drawn top gives real ones
.subckt wire_loads vss pd vgn vout vsh
xwpd pd vss cparasitic c=30f
xwvgn vgn vss cparasitic c=40f
xwvout vout vss cparasitic c=15f
xwvsh vsh vss cparasitic c=10f
.ends

.subckt front_end vdd vss pd ibias out
xcore vdd vss pd ibias out vgn vout vsh vsh leg leg vout vgn out front_end_core
xwires vss pd vgn vout vsh wire_loads
.ends
