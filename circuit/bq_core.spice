* ------------------------------------------------------------------------
* bq_core.spice     Source-coupled multivibrator core with tails
* ------------------------------------------------------------------------
* Junction rule: 0.29 um of diffusion beside each finger, the drain on the
* inner strips and the source on the outer ones unless noted.

.subckt bq_core d_p d_n s_p s_n kick_p kick_n vbn vdd vss

* ---------------------------------------------------------------- loads
* 2 I R = 0.45 V at 0.162 mA. 890 um2 keeps the 12 %/sqrt(wl) mismatch at 0.4 %.
xload_p vdd d_p sky130_fd_pr__res_generic_po w=5.6 l=159
xload_n vdd d_n sky130_fd_pr__res_generic_po w=5.6 l=159

* ---------------------------------------------------------------- pair
* 40/0.15 switches 0.32 mA with gm R near 5. The timing node takes the inner
* strips, so its junction is the smaller one.
xpair_p d_p d_n s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=7.25 as=5.8 pd=52.9 ps=42.32
xpair_n d_n d_p s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=7.25 as=5.8 pd=52.9 ps=42.32

* ---------------------------------------------------------------- tails
* 26/1.5 draws what 13/0.5 (1.625 mirror units) drew at tt, within 0.4 %,
* with a third of its current mismatch. The 13/0.5 tails were the largest
* part of the quadrature phase sigma (runs/coupling). The longer channel
* tracks the 0.5 um mirror diode to +3.7 % at ss and -2.3 % at ff.
xtail_p s_p vbn vss vss sky130_fd_pr__nfet_01v8 w=26 l=1.5 nf=4
+ ad=3.77 as=5.655 pd=27.16 ps=40.74
xtail_n s_n vbn vss vss sky130_fd_pr__nfet_01v8 w=26 l=1.5 nf=4
+ ad=3.77 as=5.655 pd=27.16 ps=40.74

* ---------------------------------------------------------------- timing capacitor
* 14 unit cells of 2.75 x 2.75 um (16.8 fF) set the code-0 period with the
* bank, coupling and kick units. Half of them face each way, so both
* timing nodes carry the same bottom-plate load.
xtime_0 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_1 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_2 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_3 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_4 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_5 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_6 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_7 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_8 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_9 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_10 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_11 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_12 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xtime_13 s_n s_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* ---------------------------------------------------------------- kick units
* One unit on each timing node, so both see the same load.
xkick_p s_p kick_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xkick_n s_n kick_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* ---------------------------------------------------------------- wire loads
* Keep these in the simulated schematic once the core is drawn, with the
* extracted values, and leave them out of the LVS netlist only. The trim
* and mismatch rows run on the schematic and would otherwise see a lighter
* circuit than the one drawn.
* Drains carry the load resistor body (about a third of 834 um2 of poly
* over field) and the route to the buffers and coupling units.
cw_d_p d_p vss 30f
cw_d_n d_n vss 30f
cw_s_p s_p vss 5f
cw_s_n s_n vss 5f

.ends bq_core
