* ------------------------------------------------------------------------
* bq_top.spice     Four-phase LO with bias and CML buffers
* ------------------------------------------------------------------------

.subckt bq_top vdd vss iref en trim4 trim3 trim2 trim1 trim0 kick
+ lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n lo270_p lo270_n

xbias iref en vbn vdd vss bq_bias
xquad i_p i_n q_p q_n kick trim4 trim3 trim2 trim1 trim0 en vbn vdd vss bq_quad

* ---------------------------------------------------------------- buffers
* The second buffer on each core takes its drains in opposite order, so
* every drain sees two buffer gates.
xbuffer_0   i_p i_n lo0_p   lo0_n   vbn vdd vss bq_buf
xbuffer_180 i_n i_p lo180_p lo180_n vbn vdd vss bq_buf
xbuffer_90  q_p q_n lo90_p  lo90_n  vbn vdd vss bq_buf
xbuffer_270 q_n q_p lo270_p lo270_n vbn vdd vss bq_buf

* ---------------------------------------------------------------- wire loads
cw_vbn vbn vss 50f

.ends bq_top
