* ------------------------------------------------------------------------
* unit_two.spice     Two MIM units where the check expects one
* ------------------------------------------------------------------------

X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 top bottom 2.15422f
