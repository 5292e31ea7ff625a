* ------------------------------------------------------------------------
* stand_in_header.sp     Corner header for the trim stand-in
* ------------------------------------------------------------------------

.temp 27
.option seed=1
.param vdd=1.8
