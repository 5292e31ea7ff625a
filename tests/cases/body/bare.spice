* ------------------------------------------------------------------------
* bare.spice     Loads with no body capacitance
* ------------------------------------------------------------------------

.subckt load d out vdd vss
xseg_1 mid d   sky130_fd_pr__res_generic_po w=5.6 l=39.75
xseg_2 vdd mid sky130_fd_pr__res_generic_po w=5.6 l=39.75
xbuf   vdd out sky130_fd_pr__res_generic_po w=2 l=51
cw_d d vss 5f
.ends load
