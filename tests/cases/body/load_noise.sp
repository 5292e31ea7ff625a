* BQ500 core load noise, one core with its tails off
* ------------------------------------------------------------------------
* load_noise.sp     Thermal noise of a core load
* ------------------------------------------------------------------------
* The tails are off, so the pair carries no current and leaves the load
* alone on d_p. The noiseless sink gives the load's resistance at its
* operating point.

.include header.spice
.include cells.spice

vsupply vdd 0 dc {vdd} ac 1
vbias   vbn 0 0
isink   d_p 0 100u

xcore d_p d_n s_p s_n 0 0 vbn vdd 0 bq_core

.control
set num_threads=1
op
let load_r_ohm = (v(vdd) - v(d_p)) / 100u
print load_r_ohm
noise v(d_p) vsupply lin 2 1e6 2e6 1
setplot noise1
let load_noise = onoise_spectrum[0]
print load_noise
.endc
.end
