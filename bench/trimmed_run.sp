* BQ500 trimmed bench, one run at one code
* ------------------------------------------------------------------------
* trimmed_run.sp     Template for the trim search runs
* ------------------------------------------------------------------------
* tools/trim_search.py fills the fields between at signs for each run.
* @TOP@ is circuit/bq_top.spice, whose bq_quad comes from the netlist,
* or bench/schematic_top.spice in a mismatch sample.

.include @HEADER@
.include @NETLIST@
.include @TOP@

* ---------------------------------------------------------------- settings
.param code       = @CODE@
.param enable_ns  = 5
.param kick_ns    = 6
.param kick_level = 1.8

.include @ROOT@/bench/lo_bench.sp
.include @ROOT@/bench/lo_code.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p @STOP_NS@n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
wrdata @WAVE@ lo0 lo90 lo180 lo270
.endc
.end
