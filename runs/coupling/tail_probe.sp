* BQ500 tail candidates on the bias mirror
* ------------------------------------------------------------------------
* tail_probe.sp     Tail current and gm of candidate core tails
* ------------------------------------------------------------------------
* Runs in this folder with header.spice beside it, written by sweep::header
* of tools/cx_sweep.tcl for tt, ss or ff, and the .spiceinit of a sweep run.

.include header.spice
.include ../../circuit/bq_bias.spice

vsupply vdd 0 {vdd}
ireference vdd iref 200u
venable en 0 {vdd}
xbias iref en vbn vdd 0 bq_bias
vdrain drain 0 0.84

* ---------------------------------------------------------------- candidates
x0 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=13 l=0.5 nf=2
x1 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=26 l=1.5 nf=4
x2 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1.5 nf=4
x3 drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=33 l=2 nf=4

.control
set num_threads=1
foreach drain 0.84 0.45
  alter vdrain dc=$drain
  op
  echo "vds $drain vbn" $&v(vbn)
  print @m.x0.msky130_fd_pr__nfet_01v8[id] @m.x1.msky130_fd_pr__nfet_01v8[id] @m.x2.msky130_fd_pr__nfet_01v8[id] @m.x3.msky130_fd_pr__nfet_01v8[id]
  print @m.x0.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x3.msky130_fd_pr__nfet_01v8[gm]
end
.endc
.end
