* BQ500 temperature drift bench
* ------------------------------------------------------------------------
* tempco.sp     Fixed-code frequency at 0, 35 and 70 C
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A reset would bring back the header's .temp, so the option is set and
* the transient starts from its own operating point.
foreach celsius 0 35 70
  option temp = $celsius
  tran 5p 150n 0 10p
  let lo0   = v(lo0_p)-v(lo0_n)
  let lo90  = v(lo90_p)-v(lo90_n)
  let lo180 = v(lo180_p)-v(lo180_n)
  let lo270 = v(lo270_p)-v(lo270_n)
  wrdata tempco_{$celsius}.dat lo0 lo90 lo180 lo270
end
.endc
.end
