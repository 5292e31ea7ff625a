* ------------------------------------------------------------------------
* schematic_no_junction.spice     xbias without its junction parameters
* ------------------------------------------------------------------------

.subckt leaf a b g vss
xm1 a g inner vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.66 as=1.24 pd=4.66 ps=9.24
xm2 inner g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends leaf

.subckt top p n g vss
xleaf p n g vss leaf
xbias n g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1
xcap p n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
cw_p p vss 1.2f
.ends top
