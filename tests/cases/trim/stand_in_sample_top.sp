* ------------------------------------------------------------------------
* stand_in_sample_top.sp     Stand-in top netlist, mismatch samples
* ------------------------------------------------------------------------
.param top_view = 2
