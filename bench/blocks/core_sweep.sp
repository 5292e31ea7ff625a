* BQ500 core sweep run, one core with extra timing capacitance
* ------------------------------------------------------------------------
* core_sweep.sp     Template for the core period sweep
* ------------------------------------------------------------------------
* tools/core_sweep.tcl fills in the fields between at signs. The drains
* carry two buffers and the coupling units, as in the whole circuit.

.include @HEADER@
.include @CELLS@

* ---------------------------------------------------------------- settings
.param enable_ns  = @ENABLE_NS@
.param kick_ns    = @KICK_NS@
.param kick_level = @KICK_LEVEL@

* ---------------------------------------------------------------- supply and reference
vsupply    vdd           0     {vdd}
ireference vdd           iref  200u
rreference vdd           iref  1meg

* ---------------------------------------------------------------- enable and kick
venable    enable_drive  0     pwl(0 0 {enable_ns*1n-50p} 0 {enable_ns*1n+50p} {vdd})
renable    enable_drive  en    1k
vkick      kick_drive    0     pwl(0 0.9 {kick_ns*1n-50p} 0.9 {kick_ns*1n+50p} {kick_level})
rkick      kick_drive    kick  1k

* ---------------------------------------------------------------- core and bias
xbias iref en vbn vdd 0 bq_bias
xcore d_p d_n s_p s_n kick 0 vbn vdd 0 bq_core

* ---------------------------------------------------------------- extra timing capacitance
@EXTRA@

* ---------------------------------------------------------------- drain loads
xbuffer_0   d_p d_n out0_p   out0_n   vbn vdd 0 bq_buf
xbuffer_180 d_n d_p out180_p out180_n vbn vdd 0 bq_buf
xload0      out0_p   out0_n   mixer_load
xload180    out180_p out180_n mixer_load
@COUPLING@

.save v(d_p) v(d_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p @STOP_NS@n 0 10p
let lo0 = v(d_p)-v(d_n)
wrdata @WAVE@ lo0
.endc
.end
