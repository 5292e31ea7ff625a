.. ------------------------------------------------------------------------
.. bias_buffer.rst     Bias and buffer blocks, design and results
.. ------------------------------------------------------------------------

BQ500 bias and buffer blocks
============================

1. bq_bias
----------

The reference current enters vbn, which is the gate and drain of a mirror
diode made of two repeated unit instances (nfet_01v8, w = 8, l = 0.5, nf = 2),
so the diode matches the core and buffer tails, which are built from the same
unit. An nfet clamp holds vbn near ground while en is low and sinks iref, so
vbn rests 28 to 57 mV above ground (section 3.1) instead of running to a
rail. One
inverter inside the block drives the clamp from en. No switch sits between
iref and vbn, and the enable edge therefore only has to charge the vbn line
with iref. The block draws no current from vdd apart from the inverter leakage.

The port order is as follows::

    .subckt bq_bias iref en vbn vdd vss

The devices and their reasons are listed below::

    Device          Size (um)                  Reason
    xdiode1, 2      w=8 l=0.5 nf=2 each        two units, 100 uA each, repeated to match the tails
    xclamp          nfet w=4 l=0.15 nf=2       sinks 200 uA at 28 to 57 mV, keeps every tail off
    xinv_p, xinv_n  pfet w=1, nfet w=0.5, l=0.15   drives the clamp gate, leakage only
    xlink           res_generic_po w=1 l=1     about 50 ohm, keeps iref and vbn as separate nets
    cw_iref         20 fF                      pin route
    cw_vbn          50 fF                      local vbn wiring
    cw_en, cw_en_b  5 fF, 3 fF                 enable wiring

The junction rule used in both blocks is ad = floor((nf+1)/2)*W/nf*0.29,
as = floor((nf+2)/2)*W/nf*0.29, with 2*(W/nf+0.29) of perimeter for each
drain or source region.

2. bq_buf
---------

The buffer is a CML stage. An nfet_01v8 pair steers the current of a tail of
three repeated unit instances on vbn (0.3 mA) into two res_generic_po loads.
The in_p device drains into out_n, so out_p rises with in_p.

The port order is as follows::

    .subckt bq_buf in_p in_n out_p out_n vbn vdd vss

The devices and their reasons are listed below::

    Device            Size (um)               Reason
    xload_p, xload_n  res_generic_po w=2 l=51 1.26 kohm at tt (48.2 ohm/sq, effective width 1.944 um), w=2 halves the mismatch of w=1
    xpair_p, xpair_n  w=5 l=0.15 nf=2         switches fully from 0.3 V of input swing, 9.7 fF input load
    xtail1..3         w=8 l=0.5 nf=2 each     three units, 0.3 mA
    cw_out_p, _n      8 fF                    load resistor body (about 100 um2 of poly) and local route
    cw_in_p, _n       3 fF                    input route
    cw_tail           3 fF                    tail node

The pair width was chosen from a sweep of 3, 4, 5, 6 and 8 um at ff and ss
with input swings of 0.45, 0.35 and 0.30 V. At 0.45 V the amplitude moves by
only 15 mV over that range, while the input load grows from 7.2 to 13.2 fF.
At 4 um and below the amplitude drops faster as the core swing shrinks (303 mV
at 4 um against 317 mV at 5 um for a 0.30 V swing at ff), so 5 um was kept.
These figures come from a first-cut schematic sweep with a 450 ohm drive,
which is not recorded under ``runs/`` and was not run again.

3. Results
----------

Every figure below comes from the schematic, in the run recorded in
``runs/bias_buffer``, made by ``make blocks`` (``tools/block_runs.tcl``). That
script replaces each deck's .lib line and vdd with a header of the
condition's fet, res and cap corners, supply and temperature, in the way
signoff builds its header, and runs ngspice 45 on one thread a run. The tt
settling figure of that run was compared with ``signoff sim`` of the
bias_settle bench at tt, which gave the same 3.262 ns.

The sign-off corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and cap
high) and ff (1.9 V, 85 C, res and cap low). The other rows keep the
corner's passives unless the row names them.

3.1 bias_settle
~~~~~~~~~~~~~~~

The testbench ``bench/blocks/bias_settle.sp`` loads vbn with 18.5 units (four
core tails of 1.625 units and four buffer tails of 3, drains at 0.6 V) and
150 fF of route, so with the diode vbn carries 20.5 units. en rises through
1 kohm with 100 ps edges at 5 ns. The settling time runs from the 50 % point
of en at the pin to the last time that vbn enters the 1 % band around its
mean over 55 to 60 ns. unit_current_ua is the load current over 18.5, and
bias_supply_ua the vdd current of the block, both at the end of the run.

The results are given in the following table::

    Corner                  settle (ns)  vbn (mV)  vbn off (mV)  unit (uA)  vdd (uA)
    tt                      3.26         841.8     40.5          100.4      0.0003
    ss                      3.13         878.6     38.1          101.2      0.000002
    ff                      3.36         809.2     40.8          99.6       0.045
    ff, 85 C, 1.7 V         3.35         809.1     45.2          99.5       0.031
    ff, -40 C, 1.9 V        3.03         840.2     27.7          100.9      0.00005
    ss, 85 C, 1.7 V         3.46         849.6     57.3          99.9       0.001

The limit of 20 ns is met with more than 16 ns of margin. The unit current
stays within 1.2 % of 100 uA.

3.2 buf_load
~~~~~~~~~~~~

The testbench ``bench/blocks/buf_load.sp`` drives in_p and in_n from
complementary 500 MHz pulses between vdd and vdd - 0.45 V with 50 ps edges
through 1.39 kohm each (the core load resistance at tt), biases the buffer
from a bq_bias fed with 200 uA, and loads each output with two nfet_01v8
gates (w = 10, l = 0.15) and 20 fF. Figures are taken over 12 to 20 ns.
buf_amp_mv is (max - min)/2 of out_p - out_n, buf_delay_ps the mean of the
rising and falling differential zero-crossing delays from the input pins,
buf_input_ff the charge drawn by in_p over one rising edge divided by the
drive step (Miller and cw_in included), and buf_tail_mv the lowest tail node
voltage.

The results are given in the following table::

    Corner                  amp (mV)  delay (ps)  current (uA)  input (fF)  tail min (mV)
    tt                      376.8     49.2        298.5         9.70        645
    ss                      408.2     52.7        293.0         9.68        496
    ff                      347.6     45.7        303.7         9.72        791
    ff, 85 C, 1.7 V         341.2     45.5        298.0         9.71        608
    ff, -40 C, 1.9 V        312.1     39.4        302.5         9.50        762
    ss, -40 C, res low      309.3     40.0        293.1         9.39        499
    ff, 85 C, res high      457.9     60.1        303.4         10.06       788
    ss, 85 C, res high      453.8     61.4        294.4         9.89        531

The amplitude requirement of 300 mV at ff with res low is met with 48 mV of
margin. The lowest amplitude, 309.3 mV, comes with res low at -40 C, because
res_generic_po falls by about 6 % from 27 C to -40 C. The tail and pair
operating points at ss (tail Vds 0.596 V against a vdsat of 0.147 V, pair
Vds 0.686 V against 0.140 V) come from an earlier first-cut run with a
450 ohm drive that is not recorded, and were not run again.

The amplitude at ff and ss for smaller input swings is given below, because
the core swing shrinks with res low::

    Input swing (V)   0.45    0.40    0.35    0.30
    amp at ff (mV)    347.6   343.7   334.6   316.8
    amp at ss (mV)    408.2   407.3   403.8   392.6

4. Open points
--------------

The settling bench holds the tail drains at a fixed 0.6 V, so kick-back from
the switching core and buffer tails onto vbn is not covered here and must be
checked in the whole-circuit bench. The iref source must work down to about
30 mV of compliance while en is low. No mismatch run was made on either block.
