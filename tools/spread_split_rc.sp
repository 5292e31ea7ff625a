* BQ500 resistor and MIM probe
* ------------------------------------------------------------------------
* spread_split_rc.sp     The passives of the circuit alone, at a corner
* ------------------------------------------------------------------------
* Run by tools/spread_split.tcl through tools/spread_split.toml. One of each
* resistor that the circuit draws (core load, bank divider, plate bias) and
* one timing MIM unit, each at the corner's temperature.

vload  load  0 1
xload  load  0 sky130_fd_pr__res_generic_po w=5.6 l=154.36
vdiv   div   0 1
xdiv   div   0 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
vplate plate 0 1
xplate plate 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=40.00
vmim   mim   0 pwl(0 0 10n 1)
xmim   mim   0 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

.control
op
let load_ohm   = -1/i(vload)
let div_ohm    = -1/i(vdiv)
let plate_kohm = -1e-3/i(vplate)
print load_ohm div_ohm plate_kohm
tran 10p 10n
meas tran mim_current avg i(vmim) from=2n to=8n
let mim_ff = -mim_current*10e-9*1e15
print mim_ff
.endc
.end
