* Stand-in of the load noise deck, a plain 1 kohm resistor
* ------------------------------------------------------------------------
* known_noise.sp     Known answer for the load noise figure
* ------------------------------------------------------------------------

.temp 27
vsupply vdd 0 dc 1 ac 1
rload   vdd out 1k
isink   out 0 100u

.control
set num_threads=1
op
let load_r_ohm = (v(vdd) - v(out)) / 100u
print load_r_ohm
noise v(out) vsupply lin 2 1e6 2e6 1
setplot noise1
let load_noise = onoise_spectrum[0]
print load_noise
.endc
.end
