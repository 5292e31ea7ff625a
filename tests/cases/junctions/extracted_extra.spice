* ------------------------------------------------------------------------
* extracted_extra.spice     The drawing with one transistor more
* ------------------------------------------------------------------------
* X1 has its drain and source the other way round from X0, and X4 is a
* dummy with every terminal on vss.

.subckt top p n g vss
X0 p g xleaf_inner vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X1 xleaf_inner g p vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X2 xleaf_inner g n vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 n g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=1.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 p n vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 p n sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 p vss 1.2f
.ends
