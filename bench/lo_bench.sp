* ------------------------------------------------------------------------
* lo_bench.sp     Supply, reference, enable, kick and loads
* ------------------------------------------------------------------------
* The including deck sets vdd, enable_ns, kick_ns and kick_level, and
* drives trim4 to trim0. Logic levels follow vdd, as the radio's do.

* ---------------------------------------------------------------- supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 200u
rreference vdd iref 1meg

* ---------------------------------------------------------------- enable
venable enable_drive 0 pwl(0 0 {enable_ns*1n-50p} 0 {enable_ns*1n+50p} {vdd})
renable enable_drive en 1k

* ---------------------------------------------------------------- kick, 0.9 V step through 1 kohm
* Decks kick 1 ns after the enable edge, while the tails turn on. The enable
* step alone starts the cores about 3.6 ns after the edge at tt, so a later
* kick would land on a running oscillator and decide nothing.
vkick kick_drive 0 pwl(0 0.9 {kick_ns*1n-50p} 0.9 {kick_ns*1n+50p} {kick_level})
rkick kick_drive kick 1k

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
