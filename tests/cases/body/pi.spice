* ------------------------------------------------------------------------
* pi.spice     Loads with half of each body at each end
* ------------------------------------------------------------------------

.subckt load d out vdd vss
xseg_1 mid d   sky130_fd_pr__res_generic_po w=5.6 l=39.75
xseg_2 vdd mid sky130_fd_pr__res_generic_po w=5.6 l=39.75
xbuf   vdd out sky130_fd_pr__res_generic_po w=2 l=51
xbody_d   d   vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=24.122
xbody_mid mid vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=48.244
xbody_vdd vdd vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=24.122
xbody_top vdd vss sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=39.349
xbody_out out vss sky130_fd_pr__model__parasitic__cap_p2ps w=2
+ l=39.349
cw_d d vss 5f
.ends load
