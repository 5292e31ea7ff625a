* ------------------------------------------------------------------------
* bq_bias.spice     Tail mirror reference with enable clamp
* ------------------------------------------------------------------------

* Junctions: finger width W/nf with 0.29 um diffusion on each side,
* ad = floor((nf+1)/2)*W/nf*0.29, as = floor((nf+2)/2)*W/nf*0.29,
* and 2*(W/nf+0.29) of perimeter for each drain or source region.

.subckt bq_bias iref en vbn vdd vss

* ---------------------------------------------------------------- enable inverter
xinv_p  en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58 ps=2.58
xinv_n  en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- mirror diode, two units
xdiode1 vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xdiode2 vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---------------------------------------------------------------- vbn clamp
* iref feeds vbn and the clamp sinks it while disabled, so the pin sits near
* ground and never runs to a rail. Keep every switch out of the path from
* iref to vbn, because body effect turns a pass gate off near 0.85 V at ss,
* -40 C and 1.7 V, and vbn then creeps for tens of nanoseconds.
* The one-square poly link only keeps iref and vbn apart as nets. Its
* 0.33 fF of body goes half to each end, as for the loads of bq_core.
xlink   iref vbn  sky130_fd_pr__res_generic_po w=1 l=1
xbody_0 iref vss  sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=1.543
xbody_1 vbn  vss  sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=1.543
xclamp  vbn  en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---------------------------------------------------------------- wire load
cw_iref iref vss 20f
cw_en   en   vss 5f
cw_en_b en_b vss 3f
cw_vbn  vbn  vss 50f

.ends bq_bias
