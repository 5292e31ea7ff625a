* Trim stress measure, worst on core I and off core Q
* ------------------------------------------------------------------------
* known.sp     Trim stress measure, worst on core I and off core Q
* ------------------------------------------------------------------------

.param code = 31
.param vdd  = 1.9

* ---------------------------------------------------------------- gates
vtrim4 trim4 0 {code > 15 ? vdd : 0}
vtrim3 trim3 0 {code > 15 ? vdd : 0}
vtrim2 trim2 0 {code > 15 ? vdd : 0}
vtrim1 trim1 0 {code > 15 ? vdd : 0}
vtrim0 trim0 0 {code > 15 ? vdd : 0}

* ---------------------------------------------------------------- plates
* On plates 0.6 +/- 0.2 V, off plates 1.1 +/- 0.2 V, except where noted
vplate_ia4 xdut.xquad.xtrim_i.plate_a4 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib4 xdut.xquad.xtrim_i.plate_b4 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ia3 xdut.xquad.xtrim_i.plate_a3 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib3 xdut.xquad.xtrim_i.plate_b3 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ia2 xdut.xquad.xtrim_i.plate_a2 0 sin({code > 15 ? 0.55 : 1.1} {code > 15 ? 0.3 : 0.2} 100meg)
vplate_ib2 xdut.xquad.xtrim_i.plate_b2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ia1 xdut.xquad.xtrim_i.plate_a1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib1 xdut.xquad.xtrim_i.plate_b1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ia0 xdut.xquad.xtrim_i.plate_a0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib0 xdut.xquad.xtrim_i.plate_b0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa4 xdut.xquad.xtrim_q.plate_a4 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb4 xdut.xquad.xtrim_q.plate_b4 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa3 xdut.xquad.xtrim_q.plate_a3 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb3 xdut.xquad.xtrim_q.plate_b3 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.35} 100meg)
vplate_qa2 xdut.xquad.xtrim_q.plate_a2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb2 xdut.xquad.xtrim_q.plate_b2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa1 xdut.xquad.xtrim_q.plate_a1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb1 xdut.xquad.xtrim_q.plate_b1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa0 xdut.xquad.xtrim_q.plate_a0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb0 xdut.xquad.xtrim_q.plate_b0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)

* ---------------------------------------------------------------- bank nodes
* Every other bank node at 1.2 V
* Core I's bias_lo peaks at 1.75 V at code 31 after the disable edge and
* core Q's complement2 at 1.7 V at code 0 at the enable edge
vbank_i_divider_top xdut.xquad.xtrim_i.divider_top 0 1.2
vbank_i_divider_0 xdut.xquad.xtrim_i.divider_0 0 1.2
vbank_i_divider_1 xdut.xquad.xtrim_i.divider_1 0 1.2
vbank_i_divider_2 xdut.xquad.xtrim_i.divider_2 0 1.2
vbank_i_divider_3 xdut.xquad.xtrim_i.divider_3 0 1.2
vbank_i_bias_hi xdut.xquad.xtrim_i.bias_hi 0 1.2
vbank_i_divider_5 xdut.xquad.xtrim_i.divider_5 0 1.2
vbank_i_divider_6 xdut.xquad.xtrim_i.divider_6 0 1.2
vbank_i_divider_7 xdut.xquad.xtrim_i.divider_7 0 1.2
vbank_i_divider_8 xdut.xquad.xtrim_i.divider_8 0 1.2
vbank_i_bias_lo xdut.xquad.xtrim_i.bias_lo 0 pulse(1.2 {code > 15 ? 1.75 : 1.2} 300n 1n 1n 2n)
vbank_i_divider_10 xdut.xquad.xtrim_i.divider_10 0 1.2
vbank_i_divider_foot xdut.xquad.xtrim_i.divider_foot 0 1.2
vbank_i_rest_1 xdut.xquad.xtrim_i.rest_1 0 1.2
vbank_i_complement4 xdut.xquad.xtrim_i.complement4 0 1.2
vbank_i_nand_mid4 xdut.xquad.xtrim_i.nand_mid4 0 1.2
vbank_i_complement3 xdut.xquad.xtrim_i.complement3 0 1.2
vbank_i_nand_mid3 xdut.xquad.xtrim_i.nand_mid3 0 1.2
vbank_i_complement2 xdut.xquad.xtrim_i.complement2 0 1.2
vbank_i_nand_mid2 xdut.xquad.xtrim_i.nand_mid2 0 1.2
vbank_i_complement1 xdut.xquad.xtrim_i.complement1 0 1.2
vbank_i_nand_mid1 xdut.xquad.xtrim_i.nand_mid1 0 1.2
vbank_i_complement0 xdut.xquad.xtrim_i.complement0 0 1.2
vbank_i_nand_mid0 xdut.xquad.xtrim_i.nand_mid0 0 1.2
vbank_q_divider_top xdut.xquad.xtrim_q.divider_top 0 1.2
vbank_q_divider_0 xdut.xquad.xtrim_q.divider_0 0 1.2
vbank_q_divider_1 xdut.xquad.xtrim_q.divider_1 0 1.2
vbank_q_divider_2 xdut.xquad.xtrim_q.divider_2 0 1.2
vbank_q_divider_3 xdut.xquad.xtrim_q.divider_3 0 1.2
vbank_q_bias_hi xdut.xquad.xtrim_q.bias_hi 0 1.2
vbank_q_divider_5 xdut.xquad.xtrim_q.divider_5 0 1.2
vbank_q_divider_6 xdut.xquad.xtrim_q.divider_6 0 1.2
vbank_q_divider_7 xdut.xquad.xtrim_q.divider_7 0 1.2
vbank_q_divider_8 xdut.xquad.xtrim_q.divider_8 0 1.2
vbank_q_bias_lo xdut.xquad.xtrim_q.bias_lo 0 1.2
vbank_q_divider_10 xdut.xquad.xtrim_q.divider_10 0 1.2
vbank_q_divider_foot xdut.xquad.xtrim_q.divider_foot 0 1.2
vbank_q_rest_1 xdut.xquad.xtrim_q.rest_1 0 1.2
vbank_q_complement4 xdut.xquad.xtrim_q.complement4 0 1.2
vbank_q_nand_mid4 xdut.xquad.xtrim_q.nand_mid4 0 1.2
vbank_q_complement3 xdut.xquad.xtrim_q.complement3 0 1.2
vbank_q_nand_mid3 xdut.xquad.xtrim_q.nand_mid3 0 1.2
vbank_q_complement2 xdut.xquad.xtrim_q.complement2 0 pulse(1.2 {code > 15 ? 1.2 : 1.7} 5n 1n 1n 2n)
vbank_q_nand_mid2 xdut.xquad.xtrim_q.nand_mid2 0 1.2
vbank_q_complement1 xdut.xquad.xtrim_q.complement1 0 1.2
vbank_q_nand_mid1 xdut.xquad.xtrim_q.nand_mid1 0 1.2
vbank_q_complement0 xdut.xquad.xtrim_q.complement0 0 1.2
vbank_q_nand_mid0 xdut.xquad.xtrim_q.nand_mid0 0 1.2

.include ../../../bench/blocks/trim_stress_measure.sp
.end
