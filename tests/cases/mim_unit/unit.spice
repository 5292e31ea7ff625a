* ------------------------------------------------------------------------
* unit.spice     One MIM unit as Magic extracts it, for the unit check
* ------------------------------------------------------------------------

X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 top bottom 1.07711f
C1 top VSUBS 0.33331f $ **FLOATING
C2 bottom VSUBS 1.0228f $ **FLOATING
C3 bottom top 0.00289f
