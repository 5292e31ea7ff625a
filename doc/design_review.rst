.. ------------------------------------------------------------------------
.. design_review.rst     Review findings of the BQ500 plan
.. ------------------------------------------------------------------------

BQ500 design review
===================

1. Findings on the plan
-----------------------

The plan was read by reviewers who had no part in it. Each finding below was
worked by hand from the kit's model files, and the plan was fixed before the
first circuit. The last column says what covers the finding in this project
and whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - The period is not 8 R C. With soft switching, 40 to 60 % of the
       period is switching time, so a bank sized for a ratio of 1.90 gives
       about 1.5 and drifts over the corners.
     - high
     - Hard switching, period written as 8 C (R - dVgs/2I) + t_sw, C and
       the bank sized from a core C sweep at tt, ss and ff.
     - ``make core_sweep`` (slope and offset at three corners) and
       ``trim_steps.range_ratio`` at every corner in ``signoff run``.
   * - 2
     - The inner plates of the bank had no DC path. After the enable edge
       they are dragged below ground, an off switch conducts and code 0
       behaves like code 31.
     - high
     - Each plate is biased through a high-impedance element to a level set
       by the complement of its bit.
     - ``trim_steps`` from an enable edge at every corner. The own rows
       ``trim_off_vgs`` and ``trim_plate_low`` hold codes 0 and 31 after an
       enable edge at every corner (ss is -40 C) at 1.7 and 1.9 V. Met in
       ``signoff run``.
   * - 3
     - A small unit and a large fixed capacitor move apart at the cap
       corners, so the ratio leaves 1.85 to 1.93.
     - high
     - One unit MIM cell for every timing-node capacitor, non-MIM
       capacitance below 10 % of the code-0 total.
     - ``trim_steps`` min and max step and range at every corner.
   * - 4
     - vbn drives 2 to 3 pF, so with 50 uA the tails conduct 20 to 45 ns
       after the enable edge and the lock budget is blown at ss.
     - high
     - iref at 200 uA, fast clamp release, kick at 25 ns after the enable
       edge, lock counted in cycles.
     - ``lock_pos`` and ``lock_neg`` at every corner, own row
       ``vbn_settle`` (bias block under its tail load) at every corner.
   * - 5
     - A resistive kick source unbalances core I while disabled and loads
       one timing node only.
     - medium
     - Capacitive kick through one unit MIM on every timing node, three of
       them tied to vss.
     - ``function`` with both kick signs at every corner.
   * - 6
     - The lock and phase figures passed on an oscillator that stops.
     - medium
     - Lock needs 20 cycles after it, crossings of all four outputs in the
       last two periods and at least 250 mV.
     - Test cases in ``tests/bq_post.test`` (decaying and abruptly stopped
       oscillation give no lock value and a failing measure).
   * - 7
     - The phase sigma of the plan gives only 32 % odds that all 20 fixed
       samples pass, and choosing Cx from those seeds tunes the design to
       them.
     - medium
     - Loads of at least 800 um2, phase sigma at most 1.6 deg, Cx chosen
       from the measured sensitivity to a deliberate detuning.
     - ``make detune`` (degrees per percent), ``quad_error_mismatch`` over
       20 samples, 1.895 deg worst at tt on the schematic
       (``runs/signoff``). A second draw of seeds is not run yet.
   * - 8
     - The kit's RC product spans a ratio of 1.94 over every corner and
       temperature, beyond a 5-bit bank with 3 % steps.
     - low
     - The fast, res and cap low, -40 C crossing is expected outside the
       trim range and is listed.
     - Run once (``runs/crossings``). At ff, -40 C, 1.9 V with low
       passives the trim search lands at code 31 with +1.490 %, inside the
       limit. The slow and hot crossing misses instead, with code 0 at
       -3.224 % (ss, 85 C, 1.7 V, high passives), and stands in
       ``signoff/pending``.

2. Cases from the second reading
--------------------------------

A second reading of the plan raised three cases. The table gives the
outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 9
     - Trim switch plates biased to the rails take the switch past its
       rating at 1.9 V, because each plate follows its timing node.
     - medium
     - Plates sit at 7/12 vdd when off and 2/12 vdd when on, from a
       divider of equal units. While en is low every plate is held at the
       off level, so the 0.7 V common-mode step of the enable edge lands an
       on plate near its on level.
     - Fixed. The bench ``trim_stress`` holds every switch on (code 31)
       and then off (code 0) through an enable and a disable edge. The own
       rows ``trim_on_vgs`` and ``trim_plate_high`` judge it at 1.9 V, and
       ``trim_off_vgs`` and ``trim_plate_low`` at 1.7 and 1.9 V, at every
       corner. At tt and 1.9 V the largest on-switch gate-source voltage is
       1.620 V and the highest plate 1.325 V (``runs/signoff``, schematic).
   * - 10
     - Rows meant for the schematic lose their wire loads once the core is
       drawn, so trim range and mismatch are judged on a lighter circuit.
     - medium
     - The cw_* capacitors stay in the simulated schematics, updated from
       the extracted values, and are left out of the LVS netlist only.
     - Fixed. The cw_* capacitors carry the extracted wire load of
       ``runs/layout`` and ``make lvs-netlist`` leaves them out of the LVS
       netlist. trim_steps, trim_stress and the mismatch samples run on
       that schematic. What the schematic still missed was case D2 and findings
       18, 19 and 21 of section 5.
   * - 11
     - Trim pins driven at 1.8 V whatever the supply hide the switches'
       supply dependence and understate the gate stress at 1.9 V.
     - low
     - Every bench drives en and the trim pins from its own vdd, including
       each step of the supply bench.
     - Fixed. ``bench/lo_bench.sp`` and ``bench/lo_code.sp`` take their
       levels from vdd, and ``supply`` steps them with the supply, so
       ``supply.shift_pct`` holds the switch resistance at each supply.

3. Cases from the review of the first circuit
---------------------------------------------

The first circuit was read as netlists and benches, its CI run was repeated,
and a few cases were simulated on the schematic. The table gives each
failing case and where it stands in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 12
     - The enable edge starts the cores by itself about 3.6 ns after the
       edge at tt, and the kick at 30 ns came after lock, so both kick
       signs gave the same start and the same lock time.
     - high
     - Every deck that kicks does so 1 ns after the enable edge, while the
       tails turn on. The function bench prints the sign of core I's first
       swing for each kick.
     - Fixed. Own row ``kick_sets_start`` (both first swings follow their
       kick) at every corner, and tcltest cases ``swing-1`` to ``swing-7``
       in ``tests/bq_post.test``. Met at tt, ss and ff on the schematic in
       the sign-off run of ``runs/signoff``.
   * - 13
     - The trim window does not hold across the range of the
       specification. Code 0 at ss, 85 C with high passives and code 31 at
       ff, -40 C, 1.9 V with low passives both miss 500 MHz, and the trim
       range moves from 1.80 to 1.95 with the transistor corner against
       the passives.
     - high
     - A lower temperature coefficient of the core frequency, budgeted
       against the trim range before the retune.
     - Open. The budget and four recorded attempts are in
       ``runs/retune``, the last with the drawn wire loads, and the
       crossings in ``runs/crossings``. The rows and crossings that stay
       missed are listed in ``signoff/pending``.
   * - 14
     - The plate-bias rails had 38 and 22 kohm of source resistance and no
       decoupling, so they settled over 17 to 24 ns after a code change
       while the code-stepped run measures from 10 ns.
     - medium
     - The gated divider is ten times stiffer (3.9 and 2.2 kohm).
     - Partly fixed. At ss, codes 0, 1, 2, 15 and 31 of ``trim_steps``
       agree with static-code runs within 0.014 %, and code 16 reads
       0.30 % low because the plates of every bit settle through their own
       bias resistors after the 15 to 16 carry (``runs/rails``).
   * - 15
     - CI's 20 seeds pass the 2 deg stretch row by luck. Other seeds give a
       sigma of 0.75 deg and two samples over 2 deg.
     - medium
     - The trimmed bench prints the signed phase, and an own row holds its
       sigma over the mismatch run at 1.2 deg.
     - Fixed. Own row ``quad_phase_sigma``, with a pytest case on the
       signed phase of the trim search (``tests/test_trim_search.py``).
       The phase budget of ``runs/coupling`` put most of the spread on the
       13/0.5 tails, which became 26/1.5, and the coupling became ten units
       a path from the detuning sensitivity and the trim window. The mismatch
       samples read a sigma of 0.395 deg and a worst quadrature error of
       1.697 deg on the schematic with the drawn wire loads
       (``runs/signoff``).
   * - 16
     - With en low the two banks' dividers drew about 23 uA and the clamp
       sank the whole of iref.
     - medium
     - The dividers open in their vss leg while en is low, so the plates
       rest at vdd. The reference must be off while en is low.
     - Fixed. Own row ``disabled_current`` from a transient with the vdd
       pin on its own source, 4.2 nA at most (ff), and the same deck with
       the IP removed reads 1.8 pA (``runs/disabled``).
   * - 17
     - A divider gated in its vdd leg rests the plates at 0 V, and the
       enable edge drives them about 0.75 V below ground.
     - high
     - The vss leg is gated, never the vdd leg.
     - ``trim_stress`` rows at 1.7 and 1.9 V. Since finding 20 of section 5
       the divider opens at both ends and the plates rest at about 0.63
       vdd, and the lowest plate reads 0.234 V at tt and 1.7 V
       (``runs/rails``).

4. Cases from the drawn core
----------------------------

The drawn core was extracted and simulated in the whole LO, and its wire
loads were read back into the schematic. The table gives each failing case
and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - The first drawing ran at 337 MHz at tt and code 13 where the
       schematic ran at 489 MHz, with 171 to 178 fF on each timing node and
       90 fF on each drain.
     - high
     - Each core's MIM units in one block beside its pair, the pair
       fingers with drains up and sources down, and each bank bit's switch
       under its own columns.
     - Fixed. Wire load and quad bench in ``runs/layout``, DRC and LVS in
       ``signoff/bq_quad.toml``.
   * - D2
     - The schematic carried 5 fF on a timing node and 30 fF on a drain,
       so the rows that run on it saw a lighter circuit than the one drawn.
     - high
     - The ``cw_*`` capacitors of bq_core, bq_couple and the bank carry the
       extracted values, and the timing units went from 14 to 10.
     - Partly fixed. With the drawn junctions, the resistor bodies and the
       wire less the MIM plane-order excess (findings 18, 19 and 21), the
       schematic runs about 3 % faster than the extracted core, which keeps
       that excess (``runs/layout``, ``runs/signoff``).
   * - D3
     - With the drawn wire the trim range spreads from 1.950 at ss to 1.759
       at ff, so trim_step at ss and trim_range at ff can't both hold.
     - high
     - Less fixed capacitance between the MIM plates and across the bank
       switches.
     - Partly fixed, as finding 22 of section 5: ``runs/retune`` attempts
       5 to 7. Both rows stand in ``signoff/pending``.

5. Review of the drawn core and the model
-----------------------------------------

The drawn core, the model and the datasheet were read as netlists, benches
and waveforms, a MIM unit was drawn and extracted alone, and the model was
run beside the transistors. The findings keep the review's own numbers. The
last column says what covers each one and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 18
     - Every finger was drawn as its own device, so the drawn junctions were
       about twice the schematic's, and trim_range at tt held only through
       the difference.
     - high
     - Fingers share diffusion, and the schematic carries the drawn ad, as,
       pd and ps.
     - Fixed. ``make junctions`` in ``make test`` compares every MOS of the
       schematic with the extracted device and fails beyond 5 % (worst
       0.02 %). trim_steps ran again at every corner (``runs/signoff``). The
       mismatch record is rerun by the next change to the tools.
   * - 19
     - No view had the body capacitance of the res_generic_po loads (115 fF
       a core load).
     - high
     - Body capacitance along every poly resistor in the schematic and
       around the extracted netlist.
     - Fixed. Each core load is its four drawn segments with the kit's
       cap_p2ps at every node, the buffer loads one pi section each, and
       ``tools/body_cap.tcl`` puts the same on Magic's netlist, which both
       configurations simulate. ``tests/body_cap.test`` fails on either
       view without it and checks in .noise that a core load makes 4kTR of
       noise. Every row ran again at tt, ss and ff (``runs/signoff``).
   * - 20
     - The enable edge lifted the idle plate-bias rails above the supply
       (2.008 V at 1.8 V), and trim_plate_high missed.
     - high
     - No bank node above the supply at either edge.
     - Fixed. The divider opens at both ends while en is low and the bank
       rests at about 0.63 vdd. Own row ``trim_bank_high`` takes the highest
       of 34 nodes of each bank at 1.9 V through both edges at every corner
       (1.8948 V at most, ``runs/rails``), and ``trim_plate_high`` is met.
       The enable inverter's output, a CMOS logic node, is left out of the
       row: it overshoots vdd by 7 to 10 mV as en rises, as bq_bias's own
       inverter does by 25 to 41 mV.
   * - 21
     - The extraction adds about 0.64 fF between the plates of every MIM
       unit through the kit's Magic plane order, and the schematic's wire
       loads copied it.
     - medium
     - The schematic's wire loads without it, and a tool row for the
       extracted view.
     - Fixed in the schematic. ``tools/mim_unit.tcl`` in ``make test``
       extracts one drawn unit and holds its excess at 1.077 fF (0.642 fF
       from the plane order), and ``tools/wirecap.py --schematic`` writes
       the cw_* values less it. The extracted view keeps it, listed in
       ``signoff/pending`` as a tool row.
   * - 22
     - The trim range spreads by 0.225 in ln (r - 1) from ss to ff because
       about half of the code-0 period does not follow the MIM.
     - high
     - Budget over the crossings with the repaired views, then a smaller
       off-state capacitance, exact carries and impedance scaling.
     - Partly fixed. ``runs/retune`` holds the budget and attempts 5 to 7:
       the plate wire of the bank was drawn again, the switches graded and
       the timing units set to eleven, and impedance scaling was measured
       and not kept. tt meets both rows. trim_step at ss and trim_range at
       ff stay in ``signoff/pending`` with the budget.
   * - 23
     - The model's switch fires at a fixed timing voltage, so it flattens
       above 100 fF of coupling.
     - high
     - The switch decides on each device's gate-source voltage.
     - Open. ``model_agreement`` stands in ``signoff/pending``, for the
       next change to the model.
   * - 24
     - The phase was measured only from lo0 to lo90, and a load on one
       buffer pair would skew lo0 against lo180 unseen.
     - medium
     - A row on the worst phase between neighbouring outputs, and for the
       calibration a matched sixth buffer.
     - Fixed for the LO. The function bench prints the phase of every
       neighbouring pair, with tests in ``tests/bq_post.test``, and own row
       ``four_phase_error`` holds the worst at 2 deg at every corner. The
       calibration front end is not built yet.
   * - 25
     - A search that chooses between its last two trials misses the
       nearest code for about a quarter of targets.
     - high
     - The nearer of the last kept and the last rejected trial.
     - Open. The calibration logic is not built yet.
   * - 26
     - A 10-bit counter wraps, and a window edge during a carry reads up to
       0.8 % wrong.
     - high
     - An 11-bit saturating counter behind a two-flop synchroniser.
     - Open. The calibration logic is not built yet.
   * - 27
     - en falling, a stopped LO or a stopped reference leaves a wrong code
       or a hang.
     - medium
     - en into the logic, a plausible count range, reset and restart.
     - Open. The calibration logic is not built yet.
   * - 28
     - With a perfect count a step s leaves up to s / (2 - s) of error,
       1.523 % at a 3 % step.
     - medium
     - Steps near any chosen code at most 2.76 %.
     - Partly met. Near the codes that the search chooses the steps are
       about 2.0 % at tt and 1.3 % at ff, and 2.8 to 3.1 % at ss, where the
       chosen code lands 1.10 % from 500 MHz (``runs/signoff``).
   * - 29
     - Five files called ss, 85 C, 1.7 V and ff, -40 C, 1.9 V the slowest
       and fastest crossing, whose other supply ends were not run.
     - low
     - Named by conditions.
     - Fixed in README, two records, a failure note and a comment.
