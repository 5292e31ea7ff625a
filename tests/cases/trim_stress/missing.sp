* Trim stress measure with one plate missing
* ------------------------------------------------------------------------
* missing.sp     Trim stress measure with one plate missing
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
vplate_ia2 xdut.xquad.xtrim_i.plate_a2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib2 xdut.xquad.xtrim_i.plate_b2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ia1 xdut.xquad.xtrim_i.plate_a1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib1 xdut.xquad.xtrim_i.plate_b1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ia0 xdut.xquad.xtrim_i.plate_a0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_ib0 xdut.xquad.xtrim_i.plate_b0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa4 xdut.xquad.xtrim_q.plate_a4 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb4 xdut.xquad.xtrim_q.plate_b4 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa3 xdut.xquad.xtrim_q.plate_a3 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb3 xdut.xquad.xtrim_q.plate_b3 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa2 xdut.xquad.xtrim_q.plate_a2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb2 xdut.xquad.xtrim_q.plate_b2 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb1 xdut.xquad.xtrim_q.plate_b1 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qa0 xdut.xquad.xtrim_q.plate_a0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)
vplate_qb0 xdut.xquad.xtrim_q.plate_b0 0 sin({code > 15 ? 0.6 : 1.1} {code > 15 ? 0.2 : 0.2} 100meg)

.include ../../../bench/blocks/trim_stress_measure.sp
.end
