* BQ500 trim stress bench: switch terminal voltages over enable and disable
* ------------------------------------------------------------------------
* trim_stress.sp     Trim switch voltages through enable edges
* ------------------------------------------------------------------------

* The probes reach the plates inside the bank, so the bank runs on the
* schematic with the drawn wire loads, as the code-stepped trim run does.
.include ../schematic_top.spice

* ---------------------------------------------------------------- settings
.param code       = 31
.param enable_ns  = 5
.param kick_ns    = 6
.param disable_ns = 200
.param kick_level = 1.8

* ---------------------------------------------------------------- supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 200u
rreference vdd iref 1meg

* ---------------------------------------------------------------- enable, then disable
venable enable_drive 0 pwl(0 0 {enable_ns*1n-50p} 0 {enable_ns*1n+50p} {vdd}
+ {disable_ns*1n-50p} {vdd} {disable_ns*1n+50p} 0)
renable enable_drive en 1k

* ---------------------------------------------------------------- kick
vkick kick_drive 0 pwl(0 0.9 {kick_ns*1n-50p} 0.9 {kick_ns*1n+50p} {kick_level})
rkick kick_drive kick 1k

* ---------------------------------------------------------------- device under test
xdut vdd 0 iref en trim4 trim3 trim2 trim1 trim0 kick
+ lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n lo270_p lo270_n bq_top

.include ../lo_code.sp

* ---------------------------------------------------------------- saved nodes
.save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xdut.xquad.xtrim_i.plate_a4) v(xdut.xquad.xtrim_i.plate_b4)
+ v(xdut.xquad.xtrim_i.plate_a3) v(xdut.xquad.xtrim_i.plate_b3)
+ v(xdut.xquad.xtrim_i.plate_a2) v(xdut.xquad.xtrim_i.plate_b2)
+ v(xdut.xquad.xtrim_i.plate_a1) v(xdut.xquad.xtrim_i.plate_b1)
+ v(xdut.xquad.xtrim_i.plate_a0) v(xdut.xquad.xtrim_i.plate_b0)
+ v(xdut.xquad.xtrim_i.divider_top) v(xdut.xquad.xtrim_i.divider_0)
+ v(xdut.xquad.xtrim_i.divider_1) v(xdut.xquad.xtrim_i.divider_2)
+ v(xdut.xquad.xtrim_i.divider_3) v(xdut.xquad.xtrim_i.bias_hi)
+ v(xdut.xquad.xtrim_i.divider_5) v(xdut.xquad.xtrim_i.divider_6)
+ v(xdut.xquad.xtrim_i.divider_7) v(xdut.xquad.xtrim_i.divider_8)
+ v(xdut.xquad.xtrim_i.bias_lo) v(xdut.xquad.xtrim_i.divider_10)
+ v(xdut.xquad.xtrim_i.divider_foot) v(xdut.xquad.xtrim_i.rest_1)
+ v(xdut.xquad.xtrim_i.complement4) v(xdut.xquad.xtrim_i.nand_mid4)
+ v(xdut.xquad.xtrim_i.complement3) v(xdut.xquad.xtrim_i.nand_mid3)
+ v(xdut.xquad.xtrim_i.complement2) v(xdut.xquad.xtrim_i.nand_mid2)
+ v(xdut.xquad.xtrim_i.complement1) v(xdut.xquad.xtrim_i.nand_mid1)
+ v(xdut.xquad.xtrim_i.complement0) v(xdut.xquad.xtrim_i.nand_mid0)
+ v(xdut.xquad.xtrim_q.plate_a4) v(xdut.xquad.xtrim_q.plate_b4)
+ v(xdut.xquad.xtrim_q.plate_a3) v(xdut.xquad.xtrim_q.plate_b3)
+ v(xdut.xquad.xtrim_q.plate_a2) v(xdut.xquad.xtrim_q.plate_b2)
+ v(xdut.xquad.xtrim_q.plate_a1) v(xdut.xquad.xtrim_q.plate_b1)
+ v(xdut.xquad.xtrim_q.plate_a0) v(xdut.xquad.xtrim_q.plate_b0)
+ v(xdut.xquad.xtrim_q.divider_top) v(xdut.xquad.xtrim_q.divider_0)
+ v(xdut.xquad.xtrim_q.divider_1) v(xdut.xquad.xtrim_q.divider_2)
+ v(xdut.xquad.xtrim_q.divider_3) v(xdut.xquad.xtrim_q.bias_hi)
+ v(xdut.xquad.xtrim_q.divider_5) v(xdut.xquad.xtrim_q.divider_6)
+ v(xdut.xquad.xtrim_q.divider_7) v(xdut.xquad.xtrim_q.divider_8)
+ v(xdut.xquad.xtrim_q.bias_lo) v(xdut.xquad.xtrim_q.divider_10)
+ v(xdut.xquad.xtrim_q.divider_foot) v(xdut.xquad.xtrim_q.rest_1)
+ v(xdut.xquad.xtrim_q.complement4) v(xdut.xquad.xtrim_q.nand_mid4)
+ v(xdut.xquad.xtrim_q.complement3) v(xdut.xquad.xtrim_q.nand_mid3)
+ v(xdut.xquad.xtrim_q.complement2) v(xdut.xquad.xtrim_q.nand_mid2)
+ v(xdut.xquad.xtrim_q.complement1) v(xdut.xquad.xtrim_q.nand_mid1)
+ v(xdut.xquad.xtrim_q.complement0) v(xdut.xquad.xtrim_q.nand_mid0)

.include trim_stress_measure.sp
.end
