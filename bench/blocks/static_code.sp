* BQ500 static code bench: the schematic LO held at one code
* ------------------------------------------------------------------------
* static_code.sp     Whole LO on the schematic at a fixed code
* ------------------------------------------------------------------------
* The code-stepped trim run measures each code 25 ns after it is applied.
* This deck holds one code from the enable edge, so the two agree only if
* the plates have settled within a step.

.include ../schematic_top.spice

* ---------------------------------------------------------------- settings
.param code       = 0
.param enable_ns  = 5
.param kick_ns    = 6
.param kick_level = 1.8

.include ../lo_bench.sp
.include ../lo_code.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 200n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
wrdata static_code.dat lo0 lo90 lo180 lo270
.endc
.end
