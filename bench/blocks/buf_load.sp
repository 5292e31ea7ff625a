buf_load: bq_buf at 500 MHz into the mixer-input load
* ------------------------------------------------------------------------
* buf_load.sp       bq_buf amplitude, delay and current
* ------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bq_bias.spice
.include ../../circuit/bq_buf.spice
.param vdd=1.8
.param swing=0.45
.param rsource=1390
.csparam rsource={rsource}
.option num_threads=1

* ---------------------------------------------------------------- supplies
vsupply     vdd      0  {vdd}
vbuffer     vdd_buf  0  {vdd}

* ---------------------------------------------------------------- bias, enabled
iref_source vdd       iref  200u
rref_source vdd       iref  1meg
ren_source  vdd       en    1k
xbias iref en vbn vdd 0 bq_bias

* ---------------------------------------------------------------- core drain drive
* Drain levels vdd and vdd - swing at 500 MHz through the core load
* resistance at tt (the four segments of each load of bq_core).
vdrive_p    drive_p  0  pulse({vdd-swing} {vdd} 0 50p 50p 950p 2n)
vdrive_n    drive_n  0  pulse({vdd} {vdd-swing} 0 50p 50p 950p 2n)
rdrive_p    drive_p  in_p  {rsource}
rdrive_n    drive_n  in_n  {rsource}

xbuf in_p in_n out_p out_n vbn vdd_buf 0 bq_buf

* ---------------------------------------------------------------- mixer inputs
* Two switch gates (10 um / 0.15 um) and 20 fF of route on each side.
xmixer_p1   0 out_p 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmixer_p2   0 out_p 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmixer_n1   0 out_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmixer_n2   0 out_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
croute_p    out_p  0  20f
croute_n    out_n  0  20f

* ---------------------------------------------------------------- run
.tran 2p 20n

.control
set num_threads=1
run

* amplitude over the last four cycles
let in_diff  = v(in_p) - v(in_n)
let out_diff = v(out_p) - v(out_n)
meas tran out_max   max out_diff   from=12n to=20n
meas tran out_min   min out_diff   from=12n to=20n

* delay, input pins to outputs, both edges
meas tran delay_rise trig in_diff val=0 rise=1 td=12n targ out_diff val=0 rise=1 td=12n
meas tran delay_fall trig in_diff val=0 fall=1 td=12n targ out_diff val=0 fall=1 td=12n

* supply current, and input charge over one rising edge of in_p
meas tran supply_avg avg i(vbuffer) from=12n to=20n
let input_current = (v(drive_p) - v(in_p)) / rsource
meas tran drive_high max v(drive_p) from=11n to=13n
meas tran drive_low  min v(drive_p) from=11n to=13n
meas tran input_charge integ input_current from=11.95n to=12.9n
meas tran tail_low  min v(xbuf.tail) from=12n to=20n
meas tran vbn_level avg v(vbn)       from=12n to=20n

let buf_amp_mv     = (out_max - out_min) / 2 * 1e3
let buf_delay_ps   = (delay_rise + delay_fall) / 2 * 1e12
let buf_current_ua = -supply_avg * 1e6
let buf_input_ff   = input_charge / (drive_high - drive_low) * 1e15
let buf_tail_mv    = tail_low * 1e3
let buf_vbn_mv     = vbn_level * 1e3
print buf_amp_mv buf_delay_ps buf_current_ua buf_input_ff buf_tail_mv buf_vbn_mv
.endc

.end
