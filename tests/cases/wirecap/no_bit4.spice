* ------------------------------------------------------------------------
* no_bit4.spice     The wire-load case without the units of bank bit 4
* ------------------------------------------------------------------------
* Two timing units, one coupling unit and one unit on each plate.

.subckt bq_quad i_p i_n q_p q_n kick trim4 trim3 trim2 trim1 trim0 en vbn vdd vss
X0 si_p si_n sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X1 si_n si_p sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X2 q_n si_p sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X3 i_p i_n si_p vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X4 si_p xtrim_i_plate_a0 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X5 si_n xtrim_i_plate_b0 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X6 si_p xtrim_i_plate_a1 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X7 si_n xtrim_i_plate_b1 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X8 si_p xtrim_i_plate_a2 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X9 si_n xtrim_i_plate_b2 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X10 si_p xtrim_i_plate_a3 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X11 si_n xtrim_i_plate_b3 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
X12 si_p xtrim_i_plate_a4 sky130_fd_pr__cap_mim_m3_1 l=2.75 w=2.75
C0 si_p si_n 3.0f
C1 si_n si_p 0.2f
C2 si_p vss 10f
C3 i_p vss 5f
C4 q_n si_p 2.5f
C5 xtrim_i_plate_a0 vss 1.0f
C6 xtrim_i_plate_a0 trim0 0.25f
C7 xtrim_i_plate_a0 si_n 0.4f
C8 xtrim_i_plate_a0 xtrim_i_plate_a1 0.3f
C9 xtrim_i_plate_a0 xtrim_i_plate_b0 0.7f
C10 si_p xtrim_i_plate_a0 1.0f
C11 si_n xtrim_i_plate_b0 1.2f
C12 xtrim_i_plate_b0 si_p 0.2f
C13 xtrim_i_plate_b0 vss 0.0003p
C14 xtrim_i_plate_a0 xtrim_i_plate_a0 5f
C22 si_p xtrim_i_plate_a1 0.6f
C23 si_n xtrim_i_plate_b1 0.6f
C24 si_p xtrim_i_plate_a2 0.6f
C25 si_n xtrim_i_plate_b2 0.6f
C26 si_p xtrim_i_plate_a3 0.6f
C27 si_n xtrim_i_plate_b3 0.6f
C28 si_p xtrim_i_plate_a4 0.6f
.ends
