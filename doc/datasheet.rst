.. ------------------------------------------------------------------------
.. datasheet.rst     BQ500 four-phase 500 MHz RC local oscillator
.. ------------------------------------------------------------------------

BQ500 datasheet
===============

Four-phase 500 MHz RC local oscillator on SKY130.

1. Description
--------------

BQ500 is the four-phase local oscillator of a low-IF receiver. Two
identical source-coupled multivibrators, core I and core Q, are locked in
quadrature by MIM coupling capacitors. One coupling path runs direct from
the drains of core I to the timing nodes of core Q and the other runs
crossed from core Q back to core I, so the quadrature mode is the one that
the coupling selects, and its frequency rises with the coupling
capacitance. The coupling draws no current and uses no active stage. A
5-bit binary-weighted capacitor bank on the timing nodes of each core
trims the frequency over a range of 1.85 to 1, and four CML buffers drive
the LO inputs of four mixers. An NMOS mirror fed from an external
reference current biases the tails and the buffers.

The block diagram below shows the cells. bq_quad holds both cores, both
banks and the coupling, and is drawn in Magic and simulated extracted.

::

            iref  en                         trim[4:0]
              |    |                             |
          +---v----v---+   vbn    +--------------v---------------+
          |  bq_bias   |--------->|  bq_quad                     |
          +------------+          |  +---------+    +---------+  |  i_p,i_n  +--------+ lo0, lo180
                                  |  | bq_core |    | bq_core |  |---------->| bq_buf |x2--> mixers
                                  |  |  (I)    |    |  (Q)    |  |           +--------+
                                  |  | bq_trim |    | bq_trim |  |  q_p,q_n  +--------+ lo90, lo270
                                  |  +----+----+    +----+----+  |---------->| bq_buf |x2--> mixers
                                  |       +-- bq_couple --+      |           +--------+
                                  +------------------------------+

Each core is a pair of 40/0.15 um nfet_01v8 devices with 1.35 kohm
res_generic_po loads, two 26/1.5 um tails on the bias mirror and eleven
unit cap_mim_m3_1 cells of 2.75 x 2.75 um between its two timing nodes.
Every capacitor on a timing node, in the cores, the banks and the coupling,
is that same unit (16.92 fF at tt). Each coupling path is ten units
(169 fF).

2. Pins
-------

The top level, bq_top, has the pins in the table below. Levels are those
of the vdd domain.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Range and levels
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, ground
   * - iref
     - in
     - reference current of 200 uA sunk into the mirror diode. It must be
       off while en is low, because the enable clamp on vbn would sink it
       all.
   * - en
     - in
     - enable, active high, CMOS levels. The oscillator starts from the
       rising edge with no forced initial condition.
   * - trim4 to trim0
     - in
     - trim code, trim4 the MSB, shared by both cores, CMOS levels. Code 0
       is the fastest.
   * - lo0_p, lo0_n
     - out
     - LO of mixer 1, 0 deg on lo0_p, CML
   * - lo90_p, lo90_n
     - out
     - LO of mixer 2, 90 deg on lo90_p, CML
   * - lo180_p, lo180_n
     - out
     - LO of mixer 3, 180 deg on lo180_p, CML
   * - lo270_p, lo270_n
     - out
     - LO of mixer 4, 270 deg on lo270_p, CML
   * - kick
     - in
     - start-up test input through one unit MIM cell to core I, tied to
       vss in use

Core I leads core Q by 90 deg, so lo0_p, lo90_p, lo180_p and lo270_p rise
in that order. While en is low the IP draws at most 1 uA from vdd, the
bank's divider, rails and plates rest at about 0.63 vdd, the tails are held
off and every LO output sits at vdd through its buffer load.

3. Operating conditions
-----------------------

The figures of this datasheet hold under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - supply
     - 1.7 to 1.9 V
     - 1.8 V typical
   * - temperature
     - -40 to 85 C
     - 27 C typical
   * - reference current
     - 200 uA
     - from the bench, through a 1 Mohm shunt
   * - load of each LO pair
     - mixer-input estimate
     - ``bench/mixer_load.sp``

The sign-off corners are tt (tt devices, typical passives, 1.8 V, 27 C),
ss (ss devices, high resistors and capacitors, 1.7 V, -40 C) and ff (ff
devices, low resistors and capacitors, 1.9 V, 85 C).

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification and the rows that
the project adds, at tt, ss and ff. The figures come from the sign-off
run recorded in ``runs/signoff`` unless another run is named. View is the
netlist that made the figure: the extracted drawn core (capacitance only,
with the body capacitance of its poly loads) with the bias and buffers
from their schematics, the schematic with the drawn junctions, resistor
bodies and wire loads, or the model. The function,
supply and temperature figures are at code 13, the trim and quadrature
figures at the code that the trim search chose.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 12 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - View
     - Status
   * - main_typical, I to Q phase (deg)
     - 80 to 100
     - 89.45
     -
     -
     - extracted
     - met
   * - main_corners, smallest LO amplitude (mV)
     - at least 250
     - 356.2
     - 405.4
     - 281.4
     - extracted
     - met
   * - trim_monotonic, smallest step down (%)
     - at least 0
     - 1.335
     - 1.416
     - 1.244
     - schematic
     - met
   * - trim_step, largest step (%)
     - at most 3
     - 2.901
     - 3.276
     - 2.622
     - schematic
     - missed at ss, pending
   * - trim_range, f(0) / f(31)
     - at least 1.85
     - 1.857
     - 1.957
     - 1.773
     - schematic
     - missed at ff, pending
   * - trim_accuracy, error at chosen code (%)
     - -1.5 to 1.5
     - 0.360
     - -1.101
     - 0.147
     - extracted
     - met
   * - chosen trim code
     -
     - 12
     - 4
     - 26
     - extracted
     -
   * - quad_error at chosen code (deg)
     - at most 2
     - 0.540
     - 0.497
     - 0.598
     - extracted
     - met
   * - quad_error_mismatch, worst of 20 samples (deg)
     - at most 5
     - 1.830
     -
     -
     - schematic
     - met
   * - stretch, quad_error under mismatch (deg)
     - at most 2
     - 1.830
     -
     -
     - schematic
     - met, gates nothing
   * - iq_imbalance (dB)
     - at most 0.5
     - 0.0006
     - 0.0015
     - 0.0040
     - extracted
     - met
   * - lock_pos, enable to lock (ns)
     - at most 150
     - 12.46
     - 11.67
     - 15.32
     - extracted
     - met
   * - lock_neg, enable to lock (ns)
     - at most 150
     - 11.39
     - 10.33
     - 16.05
     - extracted
     - met
   * - supply_pushing, 1.7 to 1.9 V (%)
     - at most 2
     - 0.555
     - 0.858
     - 0.249
     - extracted
     - met
   * - stretch, temp_drift 0 to 70 C (%)
     - at most 3
     - 5.44
     - 5.69
     - 5.13
     - extracted
     - missed, gates nothing
   * - power at 1.8 V (mW)
     - at most 7.5
     - 4.146
     -
     -
     - extracted
     - met
   * - model_agreement (%)
     - at most 3
     - 10.48
     - 10.72
     - 15.85
     - model against schematic
     - missed, pending
   * - kick_sets_start, runs whose first swing follows the kick
     - at least 2
     - 2
     - 2
     - 2
     - extracted
     - met
   * - four_phase_error, worst neighbouring pair at code 13 (deg)
     - at most 2
     - 0.554
     - 0.634
     - 0.446
     - extracted
     - met
   * - quad_phase_sigma, 20 samples (deg)
     - at most 1.2
     - 0.488
     -
     -
     - schematic
     - met
   * - vbn_settle (ns)
     - at most 20
     - 6.29
     - 5.95
     - 6.54
     - schematic
     - met
   * - trim_on_vgs at 1.9 V (V)
     - at most 1.9
     - 1.617
     - 1.619
     - 1.603
     - schematic
     - met
   * - trim_off_vgs, worst of 1.7 and 1.9 V (V)
     - at least 0
     - 0.515
     - 0.418
     - 0.724
     - schematic
     - met
   * - trim_plate_high at 1.9 V (V)
     - at most 1.9
     - 1.4935
     - 1.4841
     - 1.5122
     - schematic
     - met
   * - trim_plate_low, worst of 1.7 and 1.9 V (V)
     - at least 0
     - 0.217
     - 0.228
     - 0.271
     - schematic
     - met
   * - trim_bank_high, highest bank node at 1.9 V (V)
     - at most 1.9
     - 1.8946
     - 1.8946
     - 1.8947
     - schematic
     - met
   * - disabled_current (uA)
     - at most 1
     - 0.0080
     - 0.0005
     - 0.1389
     - extracted
     - met
   * - quad_error_block, drawn core alone at code 13 (deg)
     - at most 2
     - 0.554
     - 0.633
     - 0.446
     - extracted
     - met

The drawn core passes DRC with no violation and matches its schematic in
LVS. Its area is 55343 um2.

5. Trim
-------

The bank lowers the frequency monotonically from code 0 to code 31 at
every corner. The table below gives the code-stepped trim run of the
sign-off run at the three corners, on the schematic with the drawn
junctions, resistor bodies and wire loads (``runs/signoff``).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - f(0) (MHz)
     - f(13) (MHz)
     - f(31) (MHz)
     - f(0) / f(31)
     - largest step (%)
     - codes within 1.5 % of 500 MHz
   * - tt
     - 698.9
     - 507.1
     - 376.3
     - 1.857
     - 2.90
     - 13, 14
   * - ss
     - 575.2
     - 403.3
     - 293.9
     - 1.957
     - 3.28
     - 4
   * - ff
     - 864.5
     - 644.6
     - 487.6
     - 1.773
     - 2.62
     - 28, 29, 30

The largest step lies at the carry from code 1 to code 2 at every corner,
where the period is furthest from affine in the code. Near 500 MHz the
steps are about 2.0 % at tt, 2.8 to 3.1 % at ss and 1.3 % at ff. The
schematic runs about 3 % faster than the extracted core, which keeps the
MIM plane-order excess of Magic's extraction, so the trim search, which
runs on the extracted core, chooses codes 12, 4 and 26 at tt, ss and ff.
The frequency-against-code plot below and ``runs/trim_table`` were made on
the circuit before the drawn junctions, the resistor bodies, the resting
bank and the retune of ``runs/retune``, and have not been run again.

.. image:: plots/freq_vs_code.png

6. Start-up
-----------

This record was made on the circuit before the drawn junctions, the
resistor bodies, the resting bank and the retune of ``runs/retune``
(attempts 5 to 7), and has not been run again on the present circuit.

After the enable edge the tails turn on and the cores start within about
5 ns. Core I's first swing follows the sign of the kick, and the four
phases lock in order about 10 ns after the edge at every corner. The
figure shows core I's differential drain voltage for both kick signs at
tt and code 13, on the extracted core (``runs/startup``).

.. image:: plots/startup.png

7. Spread of the untrimmed frequency
------------------------------------

This record was made on the circuit before the drawn junctions, the
resistor bodies, the resting bank and the retune of ``runs/retune``
(attempts 5 to 7), and has not been run again on the present circuit.

Each part of the spread was moved alone to its two ends with the rest
typical, on the extracted core at code 13, where the typical point runs
at 484.87 MHz (``runs/spread_split``). The share is the part of the trim
range, ln 1.852 at tt, that the part's two ends span.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 14 12 12 10

   * - Part
     - Slow-corner end
     - MHz
     - Move (%)
     - Fast-corner end
     - MHz
     - Move (%)
     - Share (%)
   * - resistor
     - res high
     - 422.14
     - -12.94
     - res low
     - 551.95
     - +13.83
     - 43.5
   * - capacitor
     - cap high
     - 434.65
     - -10.36
     - cap low
     - 541.09
     - +11.59
     - 35.6
   * - threshold (transistor corner)
     - fet ss
     - 472.87
     - -2.47
     - fet ff
     - 499.07
     - +2.93
     - 8.8
   * - temperature
     - -40 C
     - 508.89
     - +4.95
     - 85 C
     - 463.44
     - -4.42
     - 15.2

The four parts add up to 103.0 % of the range. The ss corner is cold and
the ff corner hot, and the cold end is the faster one, so the sign-off
corners take temperature against the other parts and span 72.6 % (390.15
to 610.01 MHz). The worst stack, slow and hot against fast and cold, spans
102.4 %. Of the six range crossings, five fit inside the extracted bank
within 1.5 % of 500 MHz. At ss, 85 C, 1.7 V with high passives the
extracted core runs at 487.87 MHz at code 0, 0.93 points short of the
band (``runs/crossings``).

8. Mismatch
-----------

This record was made on the circuit before the drawn junctions, the
resistor bodies, the resting bank and the retune of ``runs/retune``
(attempts 5 to 7), and has not been run again on the present circuit.

The trimmed bench ran over 100 fixed-seed mismatch samples at tt, seeds
1001 to 1100, on the schematic with the drawn wire loads (``runs/mismatch``).
The sign-off run draws seeds 1 to 20, so no sample is shared with it. Every
sample chose code 13. The table below gives the distributions. The sigma
bound is the one-sided 95 % upper bound from the chi-square quantile with
99 degrees of freedom.

.. list-table::
   :header-rows: 1
   :widths: 32 12 12 12 12 20

   * - Figure
     - Mean
     - Sigma
     - Min
     - Max
     - Sigma, 95 % bound
   * - I to Q phase minus 90 deg (deg)
     - -0.786
     - 0.502
     - -1.984
     - 0.823
     - 0.569
   * - quadrature error (deg)
     - 0.822
     - 0.438
     - 0.020
     - 1.984
     - 0.497
   * - frequency error from 500 MHz (%)
     - 0.011
     - 0.191
     - -0.483
     - 0.498
     - 0.217

A run with mismatch off chose code 13 as well and read -0.727 deg, so
most of the mean offset is there without mismatch. The worst sample for
quadrature is seed 1065, at 1.984 deg and 500.44 MHz, within the
specification's 5 deg and the stretch row's 2 deg.
The worst for frequency is seed 1027, at +0.498 %. The 5 deg limit lies
10.0 sigma of the signed phase from 90 deg.

.. image:: plots/mismatch_histogram.png

9. Power and disabled current
-----------------------------

The IP draws 4.146 mW at tt and 1.8 V with its buffers and reference
current (function bench, extracted core, code 13, ``runs/signoff``). With
en low, the reference off and the trim pins at code 31 or code 0, it draws
8.0 nA at tt, 0.5 nA at ss and 139 nA at ff (disabled bench, extracted
core, ``runs/signoff``). At ff most of it is the off head switch of each
bank's divider leaking into the path that holds the bank at its rest
level.

10. Phase noise (estimate)
--------------------------

This record was made on the circuit before the drawn junctions, the
resistor bodies, the resting bank and the retune of ``runs/retune``
(attempts 5 to 7), and has not been run again on the present circuit.

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the phase noise was not simulated. It is estimated from a
.noise run of one core, its bank at code 13 and the bias block, held at
its mid-ramp state at tt on the schematic (``runs/phase_noise``). The
noise on the incoming device's gate-to-source voltage over one ramp,
divided by the ramp slope, gives the jitter of each half period. Two
independent half periods make a period, and the white-noise relation
L(df) = f0^3 sigma_T^2 / df^2 turns the period jitter into phase noise,
with f0 = 484.87 MHz.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity (estimate)
     - Value
   * - period jitter, rms
     - 2.7 ps
   * - L at 1 MHz offset
     - -91 dBc/Hz
   * - L at 10 MHz offset
     - -111 dBc/Hz

The estimate leaves out flicker noise, the second core, the coupling
capacitors, the buffers and the reference. It counts a threshold error in
one ramp only, though it shifts every later edge, so the true figure can
be up to 3 dB higher.

11. Behavioural model
---------------------

The fit and the records of this section were made on the circuit before
the drawn junctions, the resistor bodies, the resting bank and the retune
of ``runs/retune`` (attempts 5 to 7). The sign-off run fits the model
again on the present circuit at every corner (``runs/signoff``).

``model/bq_core.va`` models one core as a relaxation oscillator for
OpenVAF. The tail current itail charges the timing capacitance ct, and a
smooth hysteretic switch reverses it when the timing voltage reaches the
threshold vth. The switch is a continuous internal state x with its own
time constant tau, which stands for the switching delay:

::

    tau dx/dt = tanh(gain (x - fold V(s_p,s_n) / vth)) - x

where fold places the switch's fold at vth. The on device carries both
tails, holds its source vgs below its gate with transconductance gon, and
carries at most imax. The drains carry the swing vsw through loads of
vsw / (2 itail) with node capacitance cd, each source has cs to vss, and
cgs joins each gate to its source. The model uses no event function. Two
model cores are joined in a deck through the same coupling capacitors as
the transistors. A deck that uses the model must set a nodeset on the
timing nodes at vdd - vsw / 2 - vgs, because the operating point finds
the balanced state only from near it.

The model bench fits the parameters at each corner from two block runs of
bq_core with its bank at code 13 on the schematic: a free-running
transient and a held-state AC run (``runs/model``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - ct (fF)
     - 324.6
     - 357.8
     - 291.9
   * - cs (fF)
     - 164.3
     - 176.7
     - 153.0
   * - cd (fF)
     - 73.2
     - 74.9
     - 71.8
   * - cgs (fF)
     - 21.1
     - 20.1
     - 21.9
   * - itail (uA)
     - 175.8
     - 188.5
     - 168.7
   * - vsw (mV)
     - 424.5
     - 498.7
     - 368.3
   * - vth (mV)
     - 190.2
     - 262.0
     - 148.5
   * - vgs (mV)
     - 883.3
     - 945.2
     - 824.4
   * - gon (mS)
     - 3.83
     - 4.23
     - 3.55
   * - imax (uA)
     - 502.2
     - 601.4
     - 439.3
   * - tau (ps)
     - 107.8
     - 80.5
     - 129.9

The table below compares the quadrature-mode frequency of two model cores
with that of two transistor cores with their banks, on the schematic, at
code 13 and with no buffers.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Cx (fF)
     - tt schematic (MHz)
     - tt model error (%)
     - ss schematic (MHz)
     - ss model error (%)
     - ff schematic (MHz)
     - ff model error (%)
   * - 0
     - 438.11
     - -0.06
     - 336.28
     - -0.31
     - 554.33
     - +0.05
   * - 25
     - 448.63
     - +1.69
     - 356.78
     - -3.93
     - 563.51
     - +0.63
   * - 50
     - 455.99
     - +3.28
     - 365.51
     - -2.23
     - 573.03
     - +0.57
   * - 100
     - 473.96
     - +3.17
     - 380.25
     - +1.34
     - 596.84
     - -1.65
   * - 150
     - 496.74
     - +0.16
     - 398.31
     - -0.87
     - 625.20
     - -5.25
   * - 200
     - 523.19
     - -4.11
     - 420.27
     - -4.96
     - 656.69
     - -9.36

The model holds the uncoupled core within 0.31 % and the sweep within
3.3 % up to 100 fF at tt and ff. Above 100 fF the transistor cores stop
switching hard and their frequency keeps rising, while the model's
flattens, so model_agreement is missed. The model at ss does not reach
quadrature within 300 ns at 25 and 50 fF. Per simulated nanosecond the
model runs 150 times faster than the transistors (tt sweep).

.. image:: plots/model_cx.png

The model with the tt fit gives the locking range and the lock time below
(``runs/model``). Quadrature holds while the phase stays within 2 deg of
90 deg with core Q's timing capacitance detuned by the given share. The
cores stay on one frequency far beyond that.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cx (fF)
     - Detuning within 2 deg (%)
     - Detuning with one frequency (%)
   * - 25
     - -0.23 to +0.23
     - -11.5 to +12.0
   * - 50
     - -0.55 to +0.55
     - -22.6 to +23.2
   * - 100
     - -1.02 to +1.02
     - -49.5 to +45.6
   * - 168
     - -2.03 to +2.03
     - -78.9 to +77.7
   * - 200
     - -2.66 to +2.66
     - beyond -79.9 to +79.9

With core I kicked at 3 ns and core Q at eight timings spread over one
period at 168 fF, the model locks 1.48 to 1.51 ns after the first kick
when core Q is kicked in the first three quarters of the period, and 3.52
to 3.53 ns when it is kicked in the last quarter.

12. Layout
----------

bq_quad is drawn by ``layout/bq_quad.tcl`` with the kit's device
generators in 55343 um2. Core Q is the mirror image of core I and the
coupling units sit on the axis. Each core's MIM units stand in one block of
columns between its pair and its bank. The fingers of every transistor
share their diffusion, and the pair and the tails stand in two islands
each about a common centroid with the timing node between gates. Each bank
switch takes plate a out at the top of its island and plate b at the
bottom, which takes the capacitance between the two plates of bit 4 from
15.4 to 6.0 fF.

.. image:: layout.png

13. Open items
--------------

The items below are open, as ``signoff/pending`` lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - trim_step
     - 3.28 % at ss against 3 % (schematic). The range spreads by 0.19 in
       ln (r - 1) from ss to ff, against 0.121 between the two rows for an
       exact bank, because the bank's plate wire and MIM bottom plates and
       the switching time do not follow the MIM (``runs/retune``).
   * - trim_range
     - 1.773 at ff against 1.85 (schematic), for the same cause. 500 MHz is
       reached within 1.5 % at every crossing (``runs/crossings``).
   * - model_agreement
     - 10.48, 10.72 and 15.85 % at tt, ss and ff against 3 % (model
       against the schematic), the largest at 200 fF.
   * - extracted MIM excess
     - Magic's extraction with the kit's technology file adds 0.642 fF
       between the plates of every MIM unit, which the extracted core
       carries and the schematic does not (a tool item).
   * - rows at the crossings
     - trim_step and trim_range are missed at the crossings where the MIM
       units are high and low (schematic, ``runs/crossings``).
   * - static-code agreement
     - code 16 of the code-stepped run at ss reads 0.116 % below a static
       run against an aim of 0.1 % (``runs/static_codes``).
   * - stretch temp_drift
     - 5.69 % at ss against 3 % (extracted), a stretch row.
