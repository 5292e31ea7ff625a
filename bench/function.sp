* BQ500 function bench: enable edge, then positive and negative kick
* ------------------------------------------------------------------------
* function.sp     Whole LO from the enable edge, both kicks
* ------------------------------------------------------------------------

.include ../circuit/bq_quad.spice
.include ../circuit/bq_top.spice

* ---------------------------------------------------------------- settings
.param code       = 13
.param kick_level = 1.8
.param enable_ns  = 5
.param kick_ns    = 30

* ---------------------------------------------------------------- supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 200u
rreference vdd iref 1meg

* ---------------------------------------------------------------- enable and code, from the supply level
venable enable_drive 0 pwl(0 0 {enable_ns*1n-50p} 0 {enable_ns*1n+50p} {vdd})
renable enable_drive en 1k
vtrim4 trim4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* ---------------------------------------------------------------- kick, 0.9 V step through 1 kohm
vkick kick_drive 0 pwl(0 0.9 {kick_ns*1n-50p} 0.9 {kick_ns*1n+50p} {kick_level})
rkick kick_drive kick 1k

* ---------------------------------------------------------------- device under test
xdut vdd 0 iref en trim4 trim3 trim2 trim1 trim0 kick
+ lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n lo270_p lo270_n bq_top

.include mixer_load.sp

.save v(lo0_p) v(lo0_n) v(lo90_p) v(lo90_n) v(lo180_p) v(lo180_n) v(lo270_p) v(lo270_n) i(vsupply) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- positive kick
tran 5p 300n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
let power = -i(vsupply)*v(vdd)
wrdata function_pos.dat lo0 lo90 lo180 lo270 power

* ---------------------------------------------------------------- negative kick
alterparam kick_level = 0
reset
tran 5p 300n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
let power = -i(vsupply)*v(vdd)
wrdata function_neg.dat lo0 lo90 lo180 lo270 power
.endc
.end
