* ------------------------------------------------------------------------
* mixer_load.sp     Mixer input estimate on one LO output pair
* ------------------------------------------------------------------------

* Two 10/0.15 gates and 20 fF of wire on every output.
.subckt mixer_load out_p out_n
xgate_p1 0 out_p 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xgate_p2 0 out_p 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xgate_n1 0 out_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xgate_n2 0 out_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cwire_p out_p 0 20f
cwire_n out_n 0 20f
.ends mixer_load
