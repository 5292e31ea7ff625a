* BQ500 quadrature core bench, drawn core alone
* ------------------------------------------------------------------------
* quad.sp     Drawn quadrature core at a fixed code
* ------------------------------------------------------------------------
* bq_quad is taken from its layout. The mirror and the buffers are the
* IP's own schematics, so the core sees the tail bias and the drain load
* of the whole LO.

.include ../circuit/bq_bias.spice
.include ../circuit/bq_buf.spice

* ---------------------------------------------------------------- settings
.param code       = 13
.param enable_ns  = 5
.param kick_ns    = 6
.param kick_level = 1.8

.include lo_drive.sp
.include lo_code.sp

* ---------------------------------------------------------------- mirror and core
xbias iref en vbn vdd 0 bq_bias
xquad i_p i_n q_p q_n kick trim4 trim3 trim2 trim1 trim0 en vbn vdd 0 bq_quad

* ---------------------------------------------------------------- buffers and mixer loads
xbuffer_0   i_p i_n lo0_p   lo0_n   vbn vdd 0 bq_buf
xbuffer_180 i_n i_p lo180_p lo180_n vbn vdd 0 bq_buf
xbuffer_90  q_p q_n lo90_p  lo90_n  vbn vdd 0 bq_buf
xbuffer_270 q_n q_p lo270_p lo270_n vbn vdd 0 bq_buf

.include mixer_load.sp
xload0   lo0_p   lo0_n   mixer_load
xload90  lo90_p  lo90_n  mixer_load
xload180 lo180_p lo180_n mixer_load
xload270 lo270_p lo270_n mixer_load

.save v(lo0_p) v(lo0_n) v(lo90_p) v(lo90_n) v(lo180_p) v(lo180_n) v(lo270_p) v(lo270_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 200n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
wrdata quad.dat lo0 lo90 lo180 lo270
.endc
.end
