* load, extracted by Magic
.subckt load d out vdd vss
X0 net_1_5 d sky130_fd_pr__res_generic_po w=5.6 l=39.75
X1 vdd net_1_5 sky130_fd_pr__res_generic_po w=5.6 l=39.75
X2 vdd out sky130_fd_pr__res_generic_po w=2 l=51
X3 vss vss sky130_fd_pr__res_generic_po w=5.6 l=39.75
X4 d out vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 d vss 2.5e-15
Cw1 net_1_5 out 1.2e-16
.ends load
