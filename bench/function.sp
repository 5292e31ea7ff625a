* BQ500 function bench
* ------------------------------------------------------------------------
* function.sp     Whole LO from the enable edge, both kick signs
* ------------------------------------------------------------------------

.include ../circuit/bq_quad.spice
.include ../circuit/bq_top.spice

* ---------------------------------------------------------------- settings
.param code       = 13
.param enable_ns  = 5
.param kick_ns    = 6
.param kick_level = 1.8

.include lo_bench.sp
.include lo_code.sp
.save i(vsupply) v(vdd) v(xdut.i_p) v(xdut.i_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- positive kick
tran 5p 300n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
let core_i = v(xdut.i_p)-v(xdut.i_n)
let power = -i(vsupply)*v(vdd)
wrdata function_pos.dat lo0 lo90 lo180 lo270 core_i power

* ---------------------------------------------------------------- negative kick
alterparam kick_level = 0
reset
tran 5p 300n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
let core_i = v(xdut.i_p)-v(xdut.i_n)
wrdata function_neg.dat lo0 lo90 lo180 lo270 core_i
.endc
.end
