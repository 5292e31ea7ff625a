.. ------------------------------------------------------------------------
.. failures.rst     Design failures met on BQ500 and their fixes
.. ------------------------------------------------------------------------

BQ500 design failures
=====================

1. Failures and fixes
---------------------

Each failure below was seen in a simulation of this project. Its cause was
found and the fix is in the circuit or bench named. Every figure comes from
the schematic. The runs of a failing version are not kept under ``runs/``
unless the entry names one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Failure
     - Cause
     - Fix
   * - 1
     - The first bank netlist did not load in the sign-off run.
     - The plate bias resistors had their substrate pin after the model
       name.
     - ``tools/gen_trim.tcl`` writes the three pins of res_high_po first.
   * - 2
     - With 1.125 kohm loads and 0.2 mA tails the core ran at 640 MHz at
       code 13 (tt), and a slower core would have needed more than one
       unit pair for the bank's LSB.
     - The bank's LSB is one pair of unit cells (8.4 fF), which fixes the
       timing capacitance per code, so the period per femtofarad sets the
       frequency. The core sweep gave 5 ps/fF at 1.125 kohm.
     - Loads of 1.5 kohm and tails of 0.15 mA keep 2 I R at 0.45 V and
       bring code 13 near 480 MHz.
   * - 3
     - Codes 8 and 16 ran faster than codes 7 and 15 in the code-stepped
       run, so the table was not monotonic.
     - The on plates sat at 0.42 vdd and the timing nodes run near 0.84 V.
       With the plate at 0.83 V the newly switched bit saw 0.95 V of gate
       drive and 0.85 V of body bias and stayed nearly off.
     - On plates at 2/12 vdd. Because the timing nodes fall by 0.7 V at
       the enable edge, every plate is held at the off level while en is
       low (a NAND of the bit and en), so an on plate lands near its on
       level after the step and the gate never sees more than the supply.
   * - 4
     - A newly switched MSB took tens of nanoseconds to reach its on
       level.
     - Every bit had the same 190 kohm plate resistor, so bit 4 settled
       with 51 ns.
     - The plate resistor of bit k is 190 kohm / 2^k, ten times the
       reactance of that bit's units, so every bit settles in about 3 ns.
       Entry 8 later made it res_xhigh_po of about 295 kohm / 2^k, which
       settles with a 5 ns time constant.
   * - 5
     - The temperature bench gave the same frequency at 0, 35 and 70 C.
     - A ``reset`` between runs restored the header's ``.temp``.
     - ``bench/tempco.sp`` sets the temperature option and starts each
       transient from its own operating point without a reset.
   * - 6
     - The first bias block took 37.9 ns to settle at ss, -40 C, 1.7 V.
     - A transmission gate between the diode and vbn sat near 0.87 V at
       both ends, and body effect left both of its devices nearly off.
     - The gate was removed. iref drives vbn directly and the clamp sinks
       iref while disabled.
   * - 7
     - The vbn clamp let vbn sit at 121 mV while disabled at ss, 85 C, res
       high.
     - A 2 um clamp could not sink 200 uA at that corner.
     - The clamp is 4 um wide.
   * - 8
     - The first bank stepped by up to 3.46 % at tt in the code-stepped
       run, above the 3 % limit, at the carries into bit 1 and bit 2.
     - Each LSB plate carried a 185 um res_high_po bias resistor, whose
       3.2 fF of poly to the substrate left the LSB about 20 % light, and
       every bit had the same 2 um of switch per unit pair.
     - The plate bias is res_xhigh_po of 40 um / 2^k (0.65 fF on the LSB
       plate) and the switch width per unit pair is graded by bit. The
       worst tt step is 2.893 % (``runs/trim_step``).
   * - 9
     - The trim stress deck printed no comparison and left a file named
       ``0)`` in its run folder.
     - ngspice takes ``>`` inside a control-block ``let`` or ``if`` as an
       output redirection.
     - ``bench/blocks/trim_stress_measure.sp`` compares with ``gt`` and
       ``lt``, and ``tests/trim_stress.test`` checks a known and a swapped
       case.
   * - 10
     - With 50 fF of coupling the detuning run gave 4.4 deg of phase for
       1 % of load mismatch between the cores, so the 1.6 deg phase sigma
       budget allowed only 0.36 % of detuning sigma.
     - The phase error is the frequency mismatch between the cores divided
       by the coupling strength, and 50 fF coupled the cores weakly.
     - The coupling is nine unit cells (151 fF) on each path and the core
       was retuned. The detuning run now gives 1.50 deg per percent and
       allows 1.07 % (``runs/detune``).
   * - 11
     - The present bank steps by 3.035 % at ss from code 1 to code 2, above
       the 3 % limit, while ff has 0.001 of trim range to spare.
     - The core's period grows about 8 % faster per femtofarad at code 0
       than on average over the codes, and the ss corner's high MIM
       capacitance widens its range about 0.03 above ff's.
     - Not fixed. Two regradings of the switch widths traded the ss step
       against the ff range (``runs/trim_step``), and the row stays on the
       pending list.
   * - 12
     - The bias and buffer block benches still loaded vbn with core tails
       of 12 um and drove the buffer through 450 ohm after the core was
       retuned to 13 um tails and 1.39 kohm loads, so their figures
       described the earlier core.
     - The block benches copy the core's tail and load values by hand, and
       the retune did not touch them.
     - ``bench/blocks/bias_settle.sp`` now carries 13 um core tails and
       ``bench/blocks/buf_load.sp`` a 1.39 kohm drive. ``runs/bias_buffer``
       holds the new figures, with settling at most 3.46 ns and the buffer
       amplitude at least 309.3 mV (schematic).
   * - 13
     - Both kick signs gave the same start-up and the same lock time
       (6.46 ns at tt).
     - The enable step alone starts the cores about 3.6 ns after the edge,
       and the kick came at 30 ns, after lock.
     - Every deck kicks 1 ns after the enable edge. ``bench/bq_post.tcl``
       prints the sign of core I's first swing for each kick and the own
       row ``kick_sets_start`` needs both to follow their kick.
   * - 14
     - The first version of the first-swing measure read a positive first
       swing for the negative kick at tt.
     - It took the first excursion past half of the final swing. The
       oscillation grows over three half-cycles from the kick, so that
       threshold picked a later half-cycle of either sign. The kick's own
       feedthrough to the drains is under 1 mV and of the opposite sign.
     - The threshold is 5 % of the final swing, far above the feedthrough
       and below the first grown excursion (about 45 mV at tt).
   * - 15
     - With en low the two banks' dividers drew about 23 uA.
     - The divider ran from vdd to vss whatever en did.
     - The divider opens in its vss leg through an nfet_01v8 on en and is
       ten times stiffer. ``disabled_current`` reads 4.2 nA at most
       (``runs/disabled``).
   * - 16
     - ``trim_plate_high`` reads 1.9078 to 1.9096 V at 1.9 V against its
       1.9 V bound after the divider was gated.
     - With en low the plates rest at vdd, and the enable edge couples
       through the divider switch and the bank's NAND gates into the rails
       and plates, which rise about 9 mV for under a nanosecond.
     - Not fixed. A resistor in the switch gate, decoupling on the rails
       and both together made it worse (``runs/rails``). The row stands in
       ``signoff/pending``.
   * - 17
     - At ss, code 16 of the code-stepped run reads 0.30 % below a
       static run at code 16.
     - After the 15 to 16 carry every bit's plates settle through their own
       res_xhigh_po bias resistors, which the stiffer rails do not speed up.
     - Not fixed. Codes 0, 1, 2, 15 and 31 agree within 0.014 %
       (``runs/rails``).
   * - 18
     - The first drawn bq_quad ran at 299.7 MHz at code 13 and tt in the
       ``quad`` bench, where the schematic runs at 489 MHz
       (``runs/layout``).
     - Every terminal dropped onto cell-wide metal3 buses at 1 um pitch,
       which put 278 to 302 fF of wire on each timing node and 154 to
       167 fF on each drain.
     - Partly fixed. The rows were restacked so the timing and drain buses
       take the tracks nearest their rows, at 0.4 um width and 0.7 um
       pitch, which cut the load to 89 to 94 fF on a drain and 171 to
       178 fF on a timing node. The extracted core still runs at 337 MHz at
       tt (``runs/layout``), so the whole-LO rows stay on the schematic and
       the case stands in ``signoff/pending``.
   * - 19
     - LVS failed on the gated divider, with res_high_po of W = 1.41 um
       in the schematic and 0.35 um in the layout.
     - The layout script took the 0.35 um generator for every high-ohmic
       resistor.
     - ``layout/bq_quad.tcl`` picks the generator from the netlist width.
   * - 20
     - At ss, 85 C with high passives the code-stepped run printed no trim
       figures.
     - The bench measures the last 15 ns of each 25 ns code step and needs
       three full cycles there. Codes 30 and 31 run near 258 MHz, which
       leaves fewer.
     - Not fixed. The crossing is listed in ``signoff/pending`` with the
       codes that were measured (``runs/crossings``).
   * - 21
     - The first MIM block of bq_quad, at 5.0 um by 3.7 um unit pitch,
       failed DRC with capm.11, met3.3d and m4.2 errors.
     - The MIM cap sits off-centre in its bottom plate, so at that pitch
       the next unit's plate came 0.59 um from it against 1.34 um. The
       bypass stubs below the block ended 0.26 um from the pad line
       beside them.
     - The block is drawn at 5.8 um by 4.3 um, and a bypass track stands
       0.75 um from the pad line.
   * - 22
     - The block drawing of bq_quad runs at 379 MHz at tt and code 13 in
       the ``quad`` bench, where the schematic without wire loads runs at
       511 MHz (``runs/layout``).
     - The timing nodes fell to 120 to 123 fF in total and 26 to 29 fF to
       vss, but the pair row still puts 10 to 13 fF between each timing
       node and its own core's drains and 14.4 fF between the drains. The
       drain and source stubs of each finger run side by side to their
       buses, and the gate stub cannot share their direction in metal2 at
       the generator's contact positions.
     - Partly fixed. The drain and source vias moved to the strip ends
       nearest their buses, which took about 2 fF off each of those
       pairs. The drains still carry 70 to 72 fF.
   * - 23
     - The first drawing of the bq_quad pair row with gate lines failed
       DRC with via.5a at the end of each bottom gate line.
     - The bottom gate line of xpair_n drops onto the drain spine through
       a via1 at its end, and the 0.26 um metal1 line enclosed that via
       by 0.055 um on its long edges, against 0.085 um on two adjacent
       edges.
     - A 0.32 um metal1 pad is drawn under that via, as under the stub
       vias.
   * - 24
     - When the top gate line of the pair row first took the xpair_n
       drains and ran to the spine, DRC failed with li.3 and li.c2 and
       LVS found four floating dummy gates.
     - The pair dummies lost their metal1 gate pads so that the lines
       could pass them, and their gates were tied by li to the guard
       ring. That li stopped 0.025 um short of the ring.
     - The li tie now runs 0.1 um into the ring. The drains carry 42 to
       47 fF, a timing node carries 3.6 fF at most to its own core's
       drains and the drains carry 6.5 fF to each other
       (``runs/layout``).
   * - 25
     - The first bank row under the MIM block of bq_quad, with each bit in
       its own pair of columns and its bias resistors beside its switch,
       raised si_p to 127.0 fF (36.1 fF to vss) and si_n to 130.7 fF, from
       120.2 and 122.9 fF.
     - Two more top-plate straps per side ran over empty rows, and the
       switch groups, wider than their columns, widened the block and the
       timing-node buses above it. The s_p and s_n columns alternating by
       bit added 3.6 fF between the timing nodes.
     - Partly fixed. The bias resistors stand under the switch fingers and
       bits 0 and 1 share one column, which brings si_p back to 120.4 fF
       and si_n to 125.0 fF.
   * - 26
     - The alternated bank switch fingers failed DRC with 62 m2.5 errors
       (via1 enclosure by metal2).
     - The metal2 bridge from a finger's via to its edge stub was drawn
       from the via's left side to the stub's right side, so a bridge
       running left stopped short of its via.
     - The bridge spans from the leftmost to the rightmost of its two
       ends.
   * - 27
     - In the bq_quad drawing the bank plates b0 and b1 couple by 1.2 fF,
       and a0 to a1, a0 to b1 and b1 to a2 by about 0.6 fF, against
       0.5 fF. Each plate carries about twice the 1 fF + 0.5 fF per unit
       of wire that the schematic assumes (2.9 fF on plate_a0, 17.3 fF on
       plate_a4, beyond the 1.87 fF per unit of its own MIM cells).
     - Bits 0 and 1 share a column, so their plate exits interleave and
       their lines run side by side for about 4 um below the block. Each
       switch finger, one per unit pair, brings 0.32 fF between the
       plates and 0.22 fF to the substrate from the generator's own
       contacts, and the plate lines of a bit run side by side across its
       switch.
     - Not fixed. A column for each small bit keeps every pair of bits
       below 0.4 fF but raises the timing nodes by 4 to 6 fF (entry 25).
   * - 28
     - ``quad_phase_sigma`` read 1.336 deg over the 20 samples at tt, above
       its 1.2 deg bound, with a worst quadrature error of 2.973 deg.
     - The core tails (13/0.5) carried 1.2 % of current mismatch, six times
       the 0.2 % of the design budget, and each tail moved the phase by
       0.43 deg per mV without moving the frequency. The budget of ``runs/coupling`` puts
       1.26 deg of its 1.40 deg on the tails and 0.60 deg on the loads.
     - The tails are 26/1.5, which draw the same current at tt with 0.37 %
       of current mismatch, and the coupling is ten units on each path
       (entry 29). The budget gives 0.654 deg and the 20-sample run
       0.638 deg, worst 1.615 deg.
   * - 29
     - With the 26/1.5 tails and nine coupling units the trim range fell to
       1.834 at ff (1.870 at tt), below its 1.85 bound.
     - The wider tails double the drain junction and overlap on each timing
       node, and that capacitance does not scale with the code.
     - Ten coupling units on each path lift the quadrature-mode frequency
       most at the low codes and give a range of 1.867 at ff. The largest
       step grows to 3.022 % at tt and 3.186 % at ss, on the open
       ``trim_step`` row (``runs/coupling``).
   * - 30
     - Once bq_lo simulated the drawn core, the extracted core ran 3.6 %
       slower at tt and code 13 than the schematic with its first wire
       estimates had, and its trim range from code 0 to 31 fell from 1.89
       to 1.61 with 14 timing units (``runs/layout``, ``runs/retune``).
     - The schematic carried 5 fF on each timing node and 30 fF on each
       drain. The drawing puts about 1 fF beside the model's value between
       the plates of every MIM unit, 34 fF from each timing node to vss,
       and up to 13.5 fF across each bank switch. Most of that does not
       scale with the code.
     - The cw_* capacitors carry the extracted values, the timing units
       went from 14 to 10 and the bank switches were graded again. The
       schematic still runs 2.1 to 5.4 % faster than the extracted core
       from code 31 to code 0, because couplings under 1 fF are left out
       and Magic draws each finger's own junction.
   * - 31
     - With the drawn wire the trim range at ff is 1.759 against 1.85 and
       the largest step at ss 3.192 % against 3 %, with 10 timing units
       (schematic, ``runs/retune`` attempt 4).
     - The extracted wire does not follow the MIM corner, so the share of
       the period that the bank moves is larger at ss (cap high) than at
       ff (cap low). The range spreads from 1.950 at ss to 1.759 at ff,
       and a 5-bit bank whose largest step is 1.1 to 1.2 times its mean
       cannot keep both rows across that spread.
     - Not fixed. Eight timing units meet the range at ff (1.924) and miss
       the step at ss and ff (3.91 and 3.17 %), so ten are kept. Both rows
       are listed in ``signoff/pending``.
   * - 32
     - The first model fit did not converge in 12 Newton steps at tt. The
       drain swing stayed 11 % high and the steps swung between limits
       (``runs/model``, attempt 1).
     - The switching delay and the threshold moved the period and the
       timing swing in nearly the same ratio, so the sensitivity matrix was
       close to singular. A model with no limit on the on device's current
       also spiked far above the transistors' 0.45 mA after each switch.
     - The timing capacitance is iterated in place of the fixed value from
       the held run, the drain edge time is a target of its own, and the on
       device's current has a smooth upper limit fitted to the peak core
       current. The fit converges in 4 to 6 steps at every corner.
   * - 33
     - Model runs stopped at the first time step with the timing nodes at
       -1e15 V.
     - The model's tails are current sources and nothing else sets the
       sources' DC level, so the operating point had no balanced solution
       to find from zero.
     - The tails leave saturation below 0.1 V through a tanh, and every
       model deck sets a nodeset at the balanced source voltage.
   * - 34
     - The model's quadrature-mode frequency flattens above 100 fF of
       coupling while the transistors' keeps rising, and model_agreement
       misses (4.11 % at tt, 4.96 % at ss, 9.36 % at ff, all at 200 fF).
     - At 200 fF the transistor cores no longer switch hard. Their drain
       swing falls from 0.53 to 0.35 V and the waveform turns almost
       sinusoidal, while the model still reverses at a fixed timing
       threshold after its switching delay. Seven variants of the switch
       and the pair are in ``runs/model``. None held 3 % over the sweep.
     - Not fixed. The best variant is kept and the row is listed in
       ``signoff/pending``.
   * - 35
     - The schematic's range at tt (1.852) held only because the drawing made
       every finger of a multi-finger MOS its own device, with about
       twice the schematic's junctions (pair 11.6/11.6 against 7.25/5.8
       um2). With the drawn junctions alone the range at tt fell to
       1.807.
     - layout/bq_quad.tcl split each device into nf single-finger devices, each
       with its own diffusion and guard ring.
     - Each device is one kit-generator cell with its fingers in shared
       diffusion, the pair and the tails in two islands about a common
       centroid with the timing node between gates. The schematic
       carries the drawn ad, as, pd and ps, and make test compares them
       with the extraction within 5 % (tools/junctions.tcl).
   * - 36
     - The schematic's wire loads held 0.64 fF between the plates of every MIM
       unit that the extraction adds (cw_s 24.1 fF between the timing
       nodes against 14.8 fF without it).
     - The kit's Magic technology file puts the MIM top-plate layer last in its
       plane order, so metal4 couples to metal3 through it by the area
       rule. The cw_* values were copied from that extraction.
     - tools/mim_unit.tcl draws and extracts one unit in make test and holds
       the excess at its recorded 1.077 fF (0.642 fF of it from the
       plane order). tools/wirecap.py --schematic 0.6421 writes the cw_*
       values less that part. The extracted view keeps it and is listed
       in signoff/pending.
   * - 37
     - No simulated view had the body capacitance of the res_generic_po loads
       (115 fF a core load). With it the largest step at tt rose from
       2.886 to 3.110 % and at ss to 3.500 %, and the code-0 amplitude
       fell (runs/body).
     - The kit's res_generic_po is a bare resistor and Magic extracts nothing
       from resistor poly.
     - Each core load is its four drawn segments with the kit's cap_p2ps at
       every node, stretched for the perimeter term, in the schematic,
       and tools/body_cap.tcl adds the same to Magic's netlist for the
       extracted view. make test fails on either view without it. The
       step was taken up by the retune (runs/retune, attempts 5 to 7).
   * - 38
     - The enable edge lifted the idle plate-bias rails above the supply
       (bias_lo 2.008 V at 1.8 V), and trim_plate_high read 1.908 V at
       1.9 V.
     - The divider rested at vdd with its foot switch open, and the rising gate
       of the 20 um foot switch coupled into the divider.
     - The divider opens at both ends while en is low, and a pfet diode over
       two long nfet diodes holds the divider, the rails, the NAND
       outputs and the plates at about 0.63 vdd. The highest bank node
       reads 1.8948 V at 1.9 V (own row trim_bank_high, runs/rails).
   * - 39
     - With the plates resting at 0.57 vdd, code 0 of the code-stepped run read
       0.20 % low and trim_range at tt fell to 1.848.
     - The enable step leaves the off plates about 0.6 V below bias_hi, and
       only the 1 um NAND pfet pulled them back.
     - An 8 um NAND trim pfet and a rest level of 0.63 vdd. Codes 0 to 6 still
       read up to 0.054 % low (runs/rails).
   * - 40
     - A 4 um pull-up in the new enable inverter lifted divider_top to 1.98 V
       at the disable edge.
     - The head pfet turned off faster than the foot, so the divider's charge
       had nowhere to go.
     - A minimum inverter.
   * - 41
     - With three stack diodes the rest level reached 1.855 V at ff and 1.9 V,
       and with one the two banks drew 0.8 to 1.4 uA with en low.
     - The off head pfet leaks into the rest path, and the stack sets the level
       against that leakage.
     - Two 0.42/16 nfet diodes: 137 nA at ff with en low (runs/rails).
   * - 42
     - LVS failed on the bank's pfet bodies after the 8 um NAND pfets were
       drawn.
     - The pfet row leaves 2 um gaps between devices of different sizes, which
       split the n-well, and only one piece had a well tie.
     - An n-well strip runs along each side's pfet row.
   * - 43
     - DRC failed poly.2 on the multi-finger pfets.
     - The poly bar that joins alternately contacted fingers started at the
       contact and missed the pfet's end caps by 0.025 um.
     - The bar starts 0.11 um off the diffusion.
   * - 44
     - The link between each switch's plates grew to 15.4 fF on bit 4 with the
       shared-diffusion switches, and the range spread with the cap
       corner by 0.193 in ln (r - 1).
     - Every strip carried metal1 and its own stub, plate a and plate b
       alternating at 0.48 um.
     - Plate a's strips leave at the top, plate b's at the bottom, each on its
       own metal2 bar: the link of bit 4 is 4.25 fF, and the spread with
       the cap corner fell to 0.160 (runs/layout, runs/retune).
   * - 45
     - make layout reported success while Magic had stopped on an error in the
       drawing script, leaving no GDS or an old one.
     - Magic exits with status 0 when its script fails.
     - The GDS is removed before Magic runs and must exist afterwards.
   * - 46
     - At ss the static code-0 run crept from 567.9 to 571.2 MHz over 200 ns,
       and the code-stepped run read codes 0 and 16 0.38 and 0.35 % below
       static runs (runs/static_codes).
     - The NAND trim pfet had its source at bias_hi (about 1 V) and its body
       at vdd, so at ss and -40 C it sat near its threshold, and bit 4's
       NAND output took hundreds of nanoseconds to reach bias_hi.
     - A low-threshold pfet, 8/0.35 um: codes 0, 1, 2, 15 and 31 agree
       within 0.052 % and code 16 within 0.116 %.
   * - 47
     - With the repaired views the trim search reached 500 MHz at neither
       end with the original loads once eleven timing units were set: code 0
       gave -3.05 % at ss, 85 C, 1.7 V with high passives.
     - The timing units were chosen on the schematic, which runs 3 to 5 %
       faster than the extracted core with its MIM plane-order excess.
     - The loads were centred on the trim search of the extracted core at
       ss, 85 C, 1.7 V and ff, -40 C, 1.9 V (5.6/38.78 um segments): -0.34
       and +0.56 %.
