* ------------------------------------------------------------------------
* bq_quad.spice     Two cores, their banks and the coupling
* ------------------------------------------------------------------------

.subckt bq_quad i_p i_n q_p q_n kick trim4 trim3 trim2 trim1 trim0 en vbn vdd vss

* ---------------------------------------------------------------- core I
xcore_i i_p i_n si_p si_n kick vss vbn vdd vss bq_core
xtrim_i si_p si_n trim4 trim3 trim2 trim1 trim0 en vdd vss bq_trim

* ---------------------------------------------------------------- core Q
* Both kick units of core Q go to vss, like kick_n of core I.
xcore_q q_p q_n sq_p sq_n vss vss vbn vdd vss bq_core
xtrim_q sq_p sq_n trim4 trim3 trim2 trim1 trim0 en vdd vss bq_trim

* ---------------------------------------------------------------- coupling
xcouple i_p i_n q_p q_n si_p si_n sq_p sq_n bq_couple

.ends bq_quad
