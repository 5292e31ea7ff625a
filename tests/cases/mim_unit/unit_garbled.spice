* ------------------------------------------------------------------------
* unit_garbled.spice     One MIM unit with a garbled plate capacitance
* ------------------------------------------------------------------------

X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 top bottom 1.07.711f
