* ------------------------------------------------------------------------
* bq_couple.spice     Capacitive quadrature coupling between the cores
* ------------------------------------------------------------------------
* Each path is ten unit cells (168 fF). The detuning run gives 1.30 deg
* of phase per percent of load detuning between the cores (runs/detune).
* Ten rather than nine keep the trim range at ff above 1.85 with the
* wider core tails, at a largest step of 3.02 % at tt (runs/coupling).
* The direct path runs from core I to core Q, the crossed one back.

.subckt bq_couple i_p i_n q_p q_n si_p si_n sq_p sq_n

* ---------------------------------------------------------------- direct, I to Q
xdirect_p0 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p1 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p2 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p3 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p4 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p5 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p6 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p7 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p8 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_p9 i_p sq_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n0 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n1 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n2 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n3 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n4 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n5 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n6 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n7 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n8 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xdirect_n9 i_n sq_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* ---------------------------------------------------------------- crossed, Q to I
xcrossed_p0 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p1 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p2 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p3 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p4 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p5 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p6 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p7 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p8 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_p9 q_p si_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n0 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n1 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n2 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n3 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n4 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n5 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n6 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n7 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n8 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcrossed_n9 q_n si_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* ---------------------------------------------------------------- wire loads
* Extracted from the drawn core (runs/layout), and left out of the LVS
* netlist only, less 0.64 fF a unit that the kit's Magic technology file
* adds between the plates through its plane order (tools/mim_unit.tcl).
* Each path carries about 0.47 fF a unit beside the model's value.
cw_direct_p  i_p sq_p 4.7f
cw_direct_n  i_n sq_n 4.8f
cw_crossed_p q_p si_n 4.8f
cw_crossed_n q_n si_p 4.7f
cw_i_q       i_p q_p  1.5f
cw_in_sqp    i_n sq_p 1.8f
cw_qn_sin    q_n si_n 2.4f

.ends bq_couple
