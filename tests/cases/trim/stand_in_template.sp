* BQ500 trimmed bench stand-in
* ------------------------------------------------------------------------
* stand_in_template.sp     Code-tuned quadrature sines for trim tests
* ------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@
.option num_threads=1

* Period affine in code: 700 MHz at code 0, 370 MHz at code 31
.param code   = @CODE@
.param period = {1.4286n + code*0.04107n}
.param freq   = {1/period}

* Four phases, lo90 lagging lo0
V0    lo0    0  SIN(0 0.4 {freq} 0 0    0)
V90   lo90   0  SIN(0 0.4 {freq} 0 0  -90)
V180  lo180  0  SIN(0 0.4 {freq} 0 0  180)
V270  lo270  0  SIN(0 0.4 {freq} 0 0   90)
XLOAD lo0 stand_in_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p @STOP_NS@n 0 10p
wrdata @WAVE@ lo0 lo90 lo180 lo270
.endc

.end
