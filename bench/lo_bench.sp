* ------------------------------------------------------------------------
* lo_bench.sp     Drivers, device under test and mixer loads
* ------------------------------------------------------------------------
* The including deck sets the parameters of lo_drive.sp and
* drives trim4 to trim0. Logic levels follow vdd, as the radio's do.

.include lo_drive.sp

* ---------------------------------------------------------------- device under test
xdut vdd 0 iref en trim4 trim3 trim2 trim1 trim0 kick
+ lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n lo270_p lo270_n bq_top

* ---------------------------------------------------------------- mixer input loads
.include mixer_load.sp

xload0   lo0_p   lo0_n   mixer_load
xload90  lo90_p  lo90_n  mixer_load
xload180 lo180_p lo180_n mixer_load
xload270 lo270_p lo270_n mixer_load

.save v(lo0_p) v(lo0_n) v(lo90_p) v(lo90_n) v(lo180_p) v(lo180_n) v(lo270_p) v(lo270_n)
