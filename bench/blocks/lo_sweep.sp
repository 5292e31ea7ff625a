* BQ500 sweep run, whole LO at one code with a positive kick
* ------------------------------------------------------------------------
* lo_sweep.sp     Template for the coupling and detuning sweeps
* ------------------------------------------------------------------------
* tools/cx_sweep.tcl and tools/detune.tcl fill in the fields between at signs.

.include @HEADER@
.include @CELLS@
.include @QUAD@
.include @TOP@

* ---------------------------------------------------------------- settings
.param code       = @CODE@
.param enable_ns  = @ENABLE_NS@
.param kick_ns    = @KICK_NS@
.param kick_level = @KICK_LEVEL@

.include @BENCH@/lo_bench.sp
.include @BENCH@/lo_code.sp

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
