* ------------------------------------------------------------------------
* unit_open.spice     A MIM unit whose bottom plate lost its label
* ------------------------------------------------------------------------

X0 top a_n461_n315# sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 top a_n461_n315# 1.07711f
