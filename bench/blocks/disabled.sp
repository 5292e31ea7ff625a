* BQ500 disabled bench: current into the vdd pin with en low
* ------------------------------------------------------------------------
* disabled.sp     Whole IP held disabled, supply current from a transient
* ------------------------------------------------------------------------
* The IP's vdd pin has its own source, so its current holds nothing of the
* reference, the logic drivers or the kick. The reference is off while en
* is low: its current source is 0 and its 1 Mohm hangs from a separate
* source. The trim pins are driven from the bench vdd through 1 kohm, at
* code 31 (every switch gate high) and code 0. The current is read from a
* transient and averaged over its last 50 ns, so a state that an operating
* point alone would have hidden (a latch-up, a node that drifts) shows.

.include ../../circuit/bq_quad.spice
.include ../../circuit/bq_top.spice

* ---------------------------------------------------------------- settings
.param code = 31

* ---------------------------------------------------------------- supplies
* vsupply feeds the logic drivers (lo_code.sp uses vdd as its level),
* vip the IP alone and vreference the reference path alone.
vsupply    vdd     0 {vdd}
vip        vdd_ip  0 {vdd}
vreference vdd_ref 0 {vdd}
ireference vdd_ref iref 0
rreference vdd_ref iref 1meg

* ---------------------------------------------------------------- enable held low, kick at rest
venable enable_drive 0 0
renable enable_drive en 1k
vkick   kick_drive   0 0.9
rkick   kick_drive kick 1k

* ---------------------------------------------------------------- device under test
xdut vdd_ip 0 iref en trim4 trim3 trim2 trim1 trim0 kick
+ lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n lo270_p lo270_n bq_top

.include ../lo_code.sp

* ---------------------------------------------------------------- mixer input loads
.include ../mixer_load.sp

xload0   lo0_p   lo0_n   mixer_load
xload90  lo90_p  lo90_n  mixer_load
xload180 lo180_p lo180_n mixer_load
xload270 lo270_p lo270_n mixer_load

.save i(vip)

.control
set num_threads=1

* The larger of the two codes is the figure.
let worst = -1e9
foreach run_code 31 0
    alterparam code = $run_code
    reset
    tran 50p 200n 0 100p
    meas tran ip_avg avg i(vip) from=150n to=200n
    let current_ua = -ip_avg * 1e6
    echo "disabled_current_code{$run_code}_ua = $&current_ua"
    if current_ua gt worst
        let worst = current_ua
    end
end
echo "disabled_current_ua = $&worst"
.endc
.end
