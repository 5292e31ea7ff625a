* ------------------------------------------------------------------------
* stand_in_netlist.sp     Leaf load for the trim stand-in
* ------------------------------------------------------------------------

.subckt stand_in_load a
R1 a 0 10k
.ends stand_in_load
