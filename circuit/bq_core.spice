* ------------------------------------------------------------------------
* bq_core.spice     Source-coupled multivibrator core with tails
* ------------------------------------------------------------------------
* Transistor junctions are the drawn values of layout/bq_quad.tcl. Each
* device stands in two islands of half its fingers in shared diffusion.

.subckt bq_core d_p d_n s_p s_n kick_p kick_n vbn vdd vss

* ---------------------------------------------------------------- loads
* 2 I R = 0.43 V at 0.162 mA. 864 um2 keeps the 12 %/sqrt(wl) mismatch at 0.4 %.
* Each load is four series segments of 5.6/38.59, numbered from the drain,
* as drawn. The length centres the trim search's reach on 500 MHz between
* ss, 85 C, 1.7 V and ff, -40 C, 1.9 V of the extracted core, and puts 500
* MHz inside a step of the ss corner (runs/crossings, runs/signoff).
xload_p1 load_p1 d_p     sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_p2 load_p2 load_p1 sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_p3 load_p3 load_p2 sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_p4 vdd     load_p3 sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_n1 load_n1 d_n     sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_n2 load_n2 load_n1 sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_n3 load_n3 load_n2 sky130_fd_pr__res_generic_po w=5.6 l=38.59
xload_n4 vdd     load_n3 sky130_fd_pr__res_generic_po w=5.6 l=38.59

* ---------------------------------------------------------------- load body capacitance
* res_generic_po has no capacitance to substrate, and Magic extracts none
* from resistor poly. A segment carries 27.82 fF of poly over field at
* 106.13 aF/um2 and 55.27 aF/um (SKY130A Magic technology file, section
* extract, style ngspice), half at each end, so an inner node takes the
* halves of both of its segments. The kit's cap_p2ps has area capacitance
* only, 106 aF/um2 (SKY130 models, Poly Resistor Parasitic Capacitance to
* Substrate), so its length is stretched to 46.866 um a segment for the
* fringe. It scales with sw_fox_poly_cap, so the body follows the cap
* corner of the field oxide, as that of res_high_po does.
xbody_p0 d_p     vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=23.433
xbody_p1 load_p1 vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=46.866
xbody_p2 load_p2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=46.866
xbody_p3 load_p3 vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=46.866
xbody_p4 vdd     vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=23.433
xbody_n0 d_n     vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=23.433
xbody_n1 load_n1 vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=46.866
xbody_n2 load_n2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=46.866
xbody_n3 load_n3 vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=46.866
xbody_n4 vdd     vss sky130_fd_pr__model__parasitic__cap_p2ps w=5.6 l=23.433

* ---------------------------------------------------------------- pair
* 40/0.15 switches 0.32 mA with gm R near 5. The timing node takes the four
* strips between gates (0.33 um), the drain the six others (two 0.31 um
* ends and one inner strip in each island).
xpair_p d_p d_n s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=9.5 as=6.6 pd=63.8 ps=42.64
xpair_n d_n d_p s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=9.5 as=6.6 pd=63.8 ps=42.64

* ---------------------------------------------------------------- tails
* 26/1.5 draws what 13/0.5 (1.625 mirror units) drew at tt, within 0.4 %,
* with a third of its current mismatch. The 13/0.5 tails were the largest
* part of the quadrature phase sigma (runs/coupling). The longer channel
* tracks the 0.5 um mirror diode to +3.7 % at ss and -2.3 % at ff.
* The timing node takes the middle strip of each island (0.29 um).
xtail_p s_p vbn vss vss sky130_fd_pr__nfet_01v8 w=26 l=1.5 nf=4
+ ad=3.77 as=7.54 pd=27.16 ps=54.32
xtail_n s_n vbn vss vss sky130_fd_pr__nfet_01v8 w=26 l=1.5 nf=4
+ ad=3.77 as=7.54 pd=27.16 ps=54.32

* ---------------------------------------------------------------- timing capacitor
* 11 unit cells of 2.75 x 2.75 um (16.9 fF) set the code-0 period with the
* bank, coupling and kick units and the drawn wire. They face each way in
* turn, so the timing nodes carry bottom-plate loads within one unit's
* 1 fF of each other. Eleven put the trim range at tt at 1.875 with the
* drawn junctions, wire and resistor bodies, between the step at ss and
* the range at ff, which no count holds together (runs/retune, attempt 7).
xtime_0 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_1 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_2 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_3 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_4 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_5 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_6 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_7 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_8 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_9 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_10 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* ---------------------------------------------------------------- kick units
* One unit on each timing node, so both see the same load.
xkick_p s_p kick_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xkick_n s_n kick_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* ---------------------------------------------------------------- wire loads
* Extracted from the drawn core (runs/layout), and left out of the LVS
* netlist only. The trim and mismatch rows run on the schematic and must see
* the circuit as drawn. The extraction puts 0.64 fF between the plates of
* every MIM unit that the kit's Magic technology file adds by placing the
* MIM plane last in its plane order (tools/mim_unit.tcl), so each value
* between two nets is less 0.64 fF for every unit between them. About
* 0.43 fF of edge fringe a unit stays.
cw_d_p   d_p vss 17.3f
cw_d_n   d_n vss 15.6f
cw_d     d_p d_n 5.1f
cw_s_p   s_p vss 26.5f
cw_s_n   s_n vss 24.4f
cw_s     s_p s_n 15.4f
cw_ds_p  d_p s_p 2.9f
cw_ds_n  d_n s_n 2.6f
cw_dp_sn d_p s_n 0.9f
cw_dn_sp d_n s_p 0.6f
cw_sp_b  s_p vbn 2.1f
cw_sn_b  s_n vbn 1.8f

.ends bq_core
