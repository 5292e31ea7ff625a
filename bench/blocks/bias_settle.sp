bias_settle: vbn settling of bq_bias after the enable edge
* ------------------------------------------------------------------------
* bias_settle.sp     bq_bias enable settling under tail load
* ------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/bq_bias.spice
.param vdd=1.8
.option num_threads=1

* ---------------------------------------------------------------- supplies
vsupply     vdd       0  {vdd}
vbias       vdd_bias  0  {vdd}

* ---------------------------------------------------------------- reference and enable
iref_source vdd       iref     200u
rref_source vdd       iref     1meg
ven_source  en_drive  0  pulse(0 {vdd} 5n 100p 100p 200n 400n)
ren_source  en_drive  en       1k

xbias iref en vbn vdd_bias 0 bq_bias

* ---------------------------------------------------------------- tail load
* Four core tails of 26/1.5 (as in bq_core) and four buffer tails of
* 3 units, drains held at 0.6 V. The route capacitance stands for the
* top-level vbn wiring.
.subckt core_tail d g s
x1 d g s s sky130_fd_pr__nfet_01v8 w=26 l=1.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
.ends core_tail

.subckt buffer_tail d g s
x1 d g s s sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
x2 d g s s sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
x3 d g s s sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends buffer_tail

vtail       tail  0  0.6
xcore_tail1 tail vbn 0 core_tail
xcore_tail2 tail vbn 0 core_tail
xcore_tail3 tail vbn 0 core_tail
xcore_tail4 tail vbn 0 core_tail
xbuf_tail1  tail vbn 0 buffer_tail
xbuf_tail2  tail vbn 0 buffer_tail
xbuf_tail3  tail vbn 0 buffer_tail
xbuf_tail4  tail vbn 0 buffer_tail
croute      vbn  0  150f

* ---------------------------------------------------------------- run
.tran 10p 60n

.control
set num_threads=1
run

* clamped level, final value and enable edge
meas tran vbn_off    find v(vbn)        at=4.5n
meas tran vbn_end    avg v(vbn)         from=55n to=60n
meas tran supply_end find v(vdd)        at=1n
let en_half = supply_end / 2
meas tran t_enable   when v(en)=$&en_half rise=1

* last exit from the 1 % band
let band      = 0.01 * vbn_end
let deviation = abs(v(vbn) - vbn_end)
meas tran t_settled  when deviation=$&band fall=last

* unit current and idle supply current
meas tran tail_end   avg i(vtail)       from=55n to=60n
meas tran bias_end   avg i(vbias)       from=55n to=60n

let vbn_settle_ns   = (t_settled - t_enable) * 1e9
let vbn_final_mv    = vbn_end * 1e3
let vbn_off_mv      = vbn_off * 1e3
let unit_current_ua = -tail_end / 18.5 * 1e6
let bias_supply_ua  = -bias_end * 1e6
print vbn_settle_ns vbn_final_mv vbn_off_mv unit_current_ua bias_supply_ua
.endc

.end
