* BQ500 trim steps bench: code 0 to 31 in one transient
* ------------------------------------------------------------------------
* trim_steps.sp     Frequency at every trim code, one run
* ------------------------------------------------------------------------

* The specification holds this run on the schematic, so bq_top comes with
* its quad built from the leaf cells.
.include schematic_top.spice

* ---------------------------------------------------------------- settings
* Code k is applied from first_ns + k step_ns. Bit b is a pulse train of
* period 2^(b+1) steps, so the code counts up from zero.
.param enable_ns = 5
.param kick_ns   = 6
.param first_ns  = 45
.param step_ns   = 25
.param edge      = 100p
.param kick_level = 1.8

.include lo_bench.sp

* ---------------------------------------------------------------- code counter
vtrim0 trim0_drive 0 pulse(0 {vdd} {(first_ns+step_ns)*1n-50p}  {edge} {edge} {step_ns*1n-edge}    {2*step_ns*1n})
vtrim1 trim1_drive 0 pulse(0 {vdd} {(first_ns+2*step_ns)*1n-50p} {edge} {edge} {2*step_ns*1n-edge}  {4*step_ns*1n})
vtrim2 trim2_drive 0 pulse(0 {vdd} {(first_ns+4*step_ns)*1n-50p} {edge} {edge} {4*step_ns*1n-edge}  {8*step_ns*1n})
vtrim3 trim3_drive 0 pulse(0 {vdd} {(first_ns+8*step_ns)*1n-50p} {edge} {edge} {8*step_ns*1n-edge}  {16*step_ns*1n})
vtrim4 trim4_drive 0 pulse(0 {vdd} {(first_ns+16*step_ns)*1n-50p} {edge} {edge} {16*step_ns*1n-edge} {32*step_ns*1n})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 850n 0 10p
let lo0   = v(lo0_p)-v(lo0_n)
let lo90  = v(lo90_p)-v(lo90_n)
let lo180 = v(lo180_p)-v(lo180_n)
let lo270 = v(lo270_p)-v(lo270_n)
wrdata trim_steps.dat lo0 lo90 lo180 lo270
.endc
.end
