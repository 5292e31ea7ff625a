* ------------------------------------------------------------------------
* bq_buf.spice      CML buffer from a core drain pair to a mixer
* ------------------------------------------------------------------------

* Junctions: finger width W/nf with 0.29 um diffusion on each side,
* ad = floor((nf+1)/2)*W/nf*0.29, as = floor((nf+2)/2)*W/nf*0.29,
* and 2*(W/nf+0.29) of perimeter for each drain or source region.

.subckt bq_buf in_p in_n out_p out_n vbn vdd vss

* ---------------------------------------------------------------- loads
xload_p vdd out_p sky130_fd_pr__res_generic_po w=2 l=51
xload_n vdd out_n sky130_fd_pr__res_generic_po w=2 l=51

* ---------------------------------------------------------------- load body capacitance
* Half of each load's 16.68 fF at each end, from the kit's cap_p2ps with
* its length stretched for the fringe, as in bq_core.
xbody_p0 out_p vss sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=39.349
xbody_p1 vdd   vss sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=39.349
xbody_n0 out_n vss sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=39.349
xbody_n1 vdd   vss sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=39.349

* ---------------------------------------------------------------- pair
xpair_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
xpair_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16

* ---------------------------------------------------------------- tail, three units
xtail1  tail  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail2  tail  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail3  tail  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---------------------------------------------------------------- wire load
cw_in_p  in_p  vss 3f
cw_in_n  in_n  vss 3f
cw_out_p out_p vss 8f
cw_out_n out_n vss 8f
cw_tail  tail  vss 3f

.ends bq_buf
