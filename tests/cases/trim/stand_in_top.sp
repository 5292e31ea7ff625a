* ------------------------------------------------------------------------
* stand_in_top.sp     Stand-in top netlist, nominal runs
* ------------------------------------------------------------------------
.param top_view = 1
