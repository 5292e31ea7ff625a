* ------------------------------------------------------------------------
* lo_drive.sp     Supply, reference, enable and kick drivers
* ------------------------------------------------------------------------
* The including deck sets vdd, enable_ns, kick_ns and kick_level.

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
