<!-- ------------------------------------------------------------------------
     README.md     BQ500 four-phase RC local oscillator
     ------------------------------------------------------------------------ -->

# BQ500 four-phase 500 MHz RC local oscillator

BQ500 is the four-phase local oscillator of a low-IF receiver on SKY130. Two
identical source-coupled multivibrators (core I and core Q) run at 500 MHz
and are locked in quadrature by four MIM coupling capacitors. One coupling
path is direct (I to Q) and the other is crossed (Q to I), so the coupling
selects the quadrature mode, whose frequency rises with the coupling
capacitance. The coupling draws no current and adds no active stage. A 5-bit
timing-capacitor bank in each core trims the frequency, and four CML buffers
drive the four mixers of a double-quadrature down-converter.

```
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
```

## 1. Results

The datasheet, `doc/datasheet.rst`, gives the pins, the operating
conditions, every row at the three corners with its view and run, the
trim table, the split of the untrimmed spread, the mismatch record, the
phase-noise estimate, the behavioural model and the open items.

The corners are tt (1.8 V, 27 C), ss (ss devices, res and cap high, 1.7 V,
-40 C) and ff (ff devices, res and cap low, 1.9 V, 85 C). The function,
supply and temperature benches use code 13.

The table below is copied from the sign-off run recorded in `runs/signoff`
(2026-12-25, commit 377e177). The rows of the whole LO run on the drawn
core, extracted with capacitance only and with the body capacitance of its
poly loads added. The code-stepped trim run, the trim switch stress and
the mismatch samples run on the schematic, which carries the drawn
junctions, the resistor bodies and the wire loads extracted from the
drawing, and the bias row on the bias block's schematic. The model is
fitted to the schematic core. The mismatch rows take the 20 fixed-seed
samples at tt. The rows after the specification's own are rows of this
project.

| Row | Limit | tt | ss | ff | View | Status |
|---|---|---|---|---|---|---|
| main_typical, I to Q phase (deg) | 80 to 100 | 89.45 |  |  | extracted | met |
| main_corners, smallest LO amplitude (mV) | at least 250 | 356.2 | 405.4 | 281.4 | extracted | met |
| trim_monotonic, smallest step down (%) | at least 0 | 1.335 | 1.416 | 1.244 | schematic | met |
| trim_step, largest step (%) | at most 3 | 2.901 | 3.276 | 2.622 | schematic | missed at ss, pending |
| trim_range, f(0) / f(31) | at least 1.85 | 1.857 | 1.957 | 1.773 | schematic | missed at ff, pending |
| trim_accuracy, error at chosen code (%) | -1.5 to 1.5 | 0.360 | -1.101 | 0.147 | extracted | met |
| chosen trim code |  | 12 | 4 | 26 | extracted |  |
| quad_error at chosen code (deg) | at most 2 | 0.540 | 0.497 | 0.598 | extracted | met |
| quad_error_mismatch, worst of 20 samples (deg) | at most 5 | 1.830 |  |  | schematic | met |
| stretch, quad_error under mismatch (deg) | at most 2 | 1.830 |  |  | schematic | met, gates nothing |
| iq_imbalance (dB) | at most 0.5 | 0.0006 | 0.0015 | 0.0040 | extracted | met |
| lock_pos, enable to lock (ns) | at most 150 | 12.46 | 11.67 | 15.32 | extracted | met |
| lock_neg, enable to lock (ns) | at most 150 | 11.39 | 10.33 | 16.05 | extracted | met |
| supply_pushing, 1.7 to 1.9 V (%) | at most 2 | 0.555 | 0.858 | 0.249 | extracted | met |
| stretch, temp_drift 0 to 70 C (%) | at most 3 | 5.44 | 5.69 | 5.13 | extracted | missed, gates nothing |
| power at 1.8 V (mW) | at most 7.5 | 4.146 |  |  | extracted | met |
| model_agreement (%) | at most 3 | 10.48 | 10.72 | 15.85 | model against schematic | missed, pending |
| kick_sets_start, runs whose first swing follows the kick | at least 2 | 2 | 2 | 2 | extracted | met |
| four_phase_error, worst neighbouring pair at code 13 (deg) | at most 2 | 0.554 | 0.634 | 0.446 | extracted | met |
| quad_phase_sigma, 20 samples (deg) | at most 1.2 | 0.488 |  |  | schematic | met |
| vbn_settle (ns) | at most 20 | 6.29 | 5.95 | 6.54 | schematic | met |
| trim_on_vgs at 1.9 V (V) | at most 1.9 | 1.617 | 1.619 | 1.603 | schematic | met |
| trim_off_vgs, worst of 1.7 and 1.9 V (V) | at least 0 | 0.515 | 0.418 | 0.724 | schematic | met |
| trim_plate_high at 1.9 V (V) | at most 1.9 | 1.4935 | 1.4841 | 1.5122 | schematic | met |
| trim_plate_low, worst of 1.7 and 1.9 V (V) | at least 0 | 0.217 | 0.228 | 0.271 | schematic | met |
| trim_bank_high, highest bank node at 1.9 V (V) | at most 1.9 | 1.8946 | 1.8946 | 1.8947 | schematic | met |
| disabled_current (uA) | at most 1 | 0.0080 | 0.0005 | 0.1389 | extracted | met |

The drawn core is also judged alone by `signoff/bq_quad.toml` in the same
run. Its DRC finds no violation, its LVS matches, and the row below comes
from the extracted core.

| Row | Limit | tt | ss | ff | View | Status |
|---|---|---|---|---|---|---|
| quad_error_block, drawn core alone at code 13 (deg) | at most 2 | 0.554 | 0.633 | 0.446 | extracted | met |

trim_step at ss and trim_range at ff miss together. The range spreads by
0.19 in ln (r - 1) from ss to ff, where a bank with exact steps leaves
0.121 between the two rows. About half of the cap corner's part comes
from the bank's plates, whose wire and MIM bottom plates do not follow the
MIM, and a fifth of the code-0 period (switching and drain settling) does
not scale with the capacitance at all. The budget over the corners and
crossings and three attempts are in `runs/retune` (attempts 5 to 7): the
bank's plate wire was drawn again, the switches were graded so that every
bit lies within 3.5 % of its binary weight, the timing units were set to
eleven, and twice the impedance level was measured and not kept. The
loads are centred on the extracted core so that the trim search reaches
500 MHz within 1.5 % at ss, 85 C, 1.7 V and at ff, -40 C, 1.9 V (+0.09
and +1.06 %, `runs/crossings`), which fixes the range at tt, so the
largest step at ss stays at 3.28 % and the range at ff at 1.773
(schematic, `runs/signoff`). The other supply end of each, 1.9 V and
1.7 V, was not run. The model's
agreement row is taken up next and stays pending: its switch fires at a
fixed timing voltage, and on the present circuit it reads 10.5 to 15.8 %.
The planted circuit faults (crossed path wired direct, bank bit 2 short of
two unit pairs) fail `main_typical` and `trim_monotonic`, and the planted
layout fault (one coupling path on the wrong timing node) fails LVS, as
they must. The run of `signoff/bq_lo.toml` ends in `SIGNOFF OPEN`, with
every failed item on the list in `signoff/pending` that CI prints, and the
run of `signoff/bq_quad.toml` ends in `SIGNOFF PASS`.

The range crossings ran once outside CI on the retuned circuit
(`runs/crossings`). Every function, switch and bank-node row holds there,
and trim_step and trim_range miss where the MIM units are high and low as
at ss and ff. The code-stepped run at ss agrees with static runs within
0.052 % at codes 0, 1, 2, 15 and 31 and reads code 16 0.116 % low
(`runs/static_codes`).

## 2. Getting started

The project needs ngspice 45 with the SKY130 kit under `PDK_ROOT`, OpenVAF
for the Verilog-A model, Magic with the kit's technology files, Tcl 8.6
with tcllib, Python 3, gnuplot, and `signoff`, the project's sign-off
command. The layout picture needs the klayout Python module under
`PYTHON_EXE`. The last line of a sign-off run is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

The main job builds what it needs (the compiled model, the drawn core, its
LVS netlist and its extracted netlist with the resistor bodies), runs the
whole circuit from the enable edge at the typical corner with both kick
signs, and prints every figure with its unit and the view of each cell:

    make function

It takes about 2.5 minutes on one core in a fresh clone, nearly all of it in
ngspice, and draws the four LO outputs of both runs from the enable edge
into `build/function/startup_outputs.png`. `CORNER=ss` or `CORNER=ff`
runs another corner.

The tests (measurement, trim search, sweep helpers, model fit, records,
the generated netlists, the drawn junctions, the MIM unit and the resistor
bodies) run with:

    make test

It takes about 40 seconds. pytest comes from the python3 found first on
`PATH` where that one has it (Debian's python3-pytest), and otherwise from
PyPI into a virtual environment under `build/`.

Continuous integration runs `.ci/run`, which installs make, tcl, tcllib,
patch, gnuplot-nox, python3-pytest and python3-venv from Debian, runs
`make test`, builds the drawn core with `make layout`, runs `signoff run`
on each configuration in `signoff/` and prints `signoff/pending`.

## 3. Ports

The top level (`bq_top`) has these ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, ground |
| iref | in | reference current sunk into the mirror diode, 200 uA |
| en | in | enable, active high, CMOS levels from the vdd domain; the reference current must be off while en is low |
| trim4 .. trim0 | in | trim code, trim4 is the MSB, shared by both cores |
| lo0_p, lo0_n | out | mixer 1 LO, 0 deg on lo0_p |
| lo90_p, lo90_n | out | mixer 2 LO, 90 deg on lo90_p |
| lo180_p, lo180_n | out | mixer 3 LO, 180 deg on lo180_p |
| lo270_p, lo270_n | out | mixer 4 LO, 270 deg on lo270_p |
| kick | in | start-up test input through one unit MIM to core I, tied to vss in use |

I leads Q by 90 degrees, so lo0_p, lo90_p, lo180_p and lo270_p rise in that
order.

While en is low the IP draws at most 1 uA from vdd, the bank's divider,
rails and plates rest at about 0.63 vdd, and the LO outputs sit at vdd
through the buffer loads. The vbn
clamp holds the tails off, and it would sink the whole of iref if the
reference were left on, so the reference must be switched off with en.

## 4. Design

Each block is one SPICE subcircuit under `circuit/`. Every MOS carries the
junction areas and perimeters of its drawing, and every res_generic_po its
body capacitance to the substrate (27.95 fF a core load segment, 16.68 fF
a buffer load) through the kit's cap_p2ps, half at each end of a segment.
The schematics of bq_core, bq_trim and bq_couple carry the wire loads
extracted from the drawn core as `cw_*` capacitors, less the 0.64 fF a MIM
unit that the kit's Magic plane order adds (`runs/layout`), and the other
cells their estimated wire loads.

| Cell | Contents |
|---|---|
| bq_core | 40/0.15 nfet_01v8 pair, 1.35 kohm res_generic_po loads of four 5.6/38.78 segments (869 um2), two 26/1.5 tails on the bias mirror, 11 unit MIM timing cells, one kick unit on each timing node |
| bq_trim | 5-bit bank, bit k has 2^k unit MIM pairs and one switch (0.9, 1.2, 3.0, 3.2 and 4.4 um per pair), plates biased from a divider through a NAND of the bit and en, the divider opened at both ends while en is low and held with the plates at about 0.63 vdd by a pfet diode over two nfet diodes (generated by `tools/gen_trim.tcl`) |
| bq_couple | ten unit MIM cells (169 fF) on each of the four paths |
| bq_bias | two-unit mirror diode fed by iref, enable clamp on vbn |
| bq_buf | CML buffer, 5/0.15 pair, 1.26 kohm loads, 0.3 mA tail |
| bq_quad | two cores, two banks and the coupling |
| bq_top | bias, quad and four buffers |

bq_quad is drawn in Magic by `layout/bq_quad.tcl` with the kit's device
generators. `make layout` builds the GDS, the LVS netlist (without the
`cw_*` wire loads and the `xbody_*` resistor bodies), Magic's extracted
netlist, and that netlist with the resistor bodies added by
`tools/body_cap.tcl`, which every deck that reaches bq_quad simulates.
`make gds` draws only. Core Q is the mirror image of core I, and the
coupling units sit on the axis. Each core's MIM units stand in one block of
columns between its pair and its bank, each bank bit's switch stands under
its own columns with plate a leaving it at the top and plate b at the
bottom, and the pair and the tails stand in two islands each about a common
centroid, their fingers in shared diffusion with the timing node between
gates. The kick reaches core I through the same stub that the other three
kick units carry to vss. The GDS is built, never committed. `make
layout-png` draws `doc/layout.png` from it.

![bq_quad layout](doc/layout.png)

Every capacitor on a timing node is the same 2.75 x 2.75 um cap_mim_m3_1
cell (16.92 fF at tt). The trim range still spreads with the cap corner,
because the bank's plate wire and the switching time do not follow the
MIM, and `runs/retune` holds its budget and the attempts at it. The
coupling capacitance was chosen from the detuning sensitivity and the trim
window, not from the mismatch seeds. The tails were lengthened because their
current mismatch set most of the quadrature phase spread. The runs behind
both choices are in `runs/cx_sweep`, `runs/detune` and `runs/coupling`.

## 5. Verification

`signoff/bq_lo.toml` (kind models) includes the locked limits in
`signoff/bq_lo.limits.toml`, lists bq_quad with its layout and the leaf
cells, lists the benches, and adds rows of its own, which the table below
lists. Every deck that reaches bq_quad simulates it extracted (capacitance
only): function, trimmed, supply, tempco and disabled. The code-stepped
trim run (trim_steps), the switch stress (trim_stress) and the mismatch
samples of trimmed run on the schematic, as the specification asks for the
first and the last. Their decks take `bench/schematic_top.spice`, a copy of
bq_top whose quad is built from the leaf cells with their extracted wire
loads, typed out by `tools/gen_schematic_top.tcl` and checked by
`make test`. `tools/trim_search.py` takes that top for a run with a seed
and `circuit/bq_top.spice` otherwise.

| Own row | Bench | What it judges |
|---|---|---|
| `kick_sets_start` | function | both kick signs set the sign of core I's first swing |
| `four_phase_error` | function | largest error from 90 deg between neighbouring outputs, lo0 to lo90 round to lo270 to lo0, at most 2 deg |
| `quad_phase_sigma` | trimmed | sigma of the signed I to Q phase over the 20 mismatch samples, at most 1.2 deg |
| `disabled_current` | disabled | current into the vdd pin with en low and the reference off, from a transient, at most 1 uA |
| `vbn_settle` | bias_settle | vbn settling of the bias block alone after the enable edge |
| `trim_on_vgs`, `trim_off_vgs`, `trim_plate_high`, `trim_plate_low` | trim_stress | the trim switches through enable and disable edges at the ends of the supply |
| `trim_bank_high` | trim_stress | the highest voltage of any of 34 nodes of each bank (plates, rails, the divider and its rest path, the NAND outputs) through both edges at 1.9 V, at most 1.9 V; the enable inverter's output, a logic node, is left out |

The decks under `bench/` include `circuit/bq_quad.spice` and
`circuit/bq_top.spice`, drive en and the trim pins from the bench's own vdd
through 1 kohm, feed iref from a current source with 1 Mohm in parallel,
and kick core I 1 ns after the enable edge. `bench/bq_post.tcl` computes
every figure from the saved waveforms, and `tools/trim_search.py` picks the
trim code for the trimmed bench. The planted circuit fault
`tests/faults/crossed_direct.patch` wires the crossed path direct and must
fail `main_typical`. It changes the drawn core too, so signoff builds the
layout and its extracted netlist again from the patched copy with `make
layout`. The second circuit
fault, `tests/faults/bank_bit2_short.patch`, leaves bank bit 2 with two of
its four unit pairs. It must fail `trim_monotonic`, and on the circuit
before the drawn junctions and resistor bodies it moved the timing
capacitance that the model bench fits at code 13 from 324.6 to 310.2 fF at
tt (`runs/model`).

The model bench (`tools/model_bench.tcl`, decks in `bench/model/`) is one
command bench on bq_core, bq_trim and bq_bias. At the corner it runs at,
it fits `model/bq_core.va` from a free-running transient and a held-state
AC run of one core with its bank at code 13, prints every fitted
parameter, and then runs two transistor cores and two model cores, joined
by the same MIM coupling units, at Cx = 0, 25, 50, 100, 150 and 200 fF. Its
figure `max_error_pct` is the largest error of the model's
quadrature-mode frequency, judged by `model_agreement`. The configuration
loads the compiled model through its `[spice]` `osdi` key, and `make
model` builds it from source with OpenVAF.

`signoff/bq_quad.toml` (kind analog) includes the locked
`signoff/bq_quad.limits.toml` and judges the drawn core alone: DRC, LVS,
capacitance extraction and the row `quad_error_block` from the `quad`
bench, which runs the extracted core at code 13 on the IP's own mirror with
the buffers as its load. The planted layout fault
`tests/faults/couple_plate_swapped.patch` puts one coupling path on the
wrong timing node in the drawing script and must fail LVS. Its build is
`make gds`, because the patched drawing no longer matches and gives no
extracted netlist.

`make test` also checks the drawn views against the schematic: every MOS's
junctions against the extracted device (`tools/junctions.tcl`, within
5 %), one drawn MIM unit's extracted excess over the kit's model
(`tools/mim_unit.tcl`, held at its recorded value), and the body
capacitance of every res_generic_po in the schematic and in the extracted
netlist, with a .noise check that a core load makes its thermal noise
(`tools/body_cap.tcl`).

The block benches outside CI are make targets, and their results are kept
under `runs/`. The sweeps need gnuplot for their plots.

| Target | What it runs |
|---|---|
| `make core_sweep` | one core with 0 to 32 extra timing units at tt, ss and ff, period slope and offset |
| `make cx_sweep` | whole circuit at tt with Cx = 0, 25, 50, 100, 150 and 200 fF, frequency and phase |
| `make detune` | whole circuit at tt with core Q's loads 1 % long and short, degrees per percent |
| `make phase_budget` | whole circuit at tt with each device group of core Q stepped, each group's share of the phase sigma from the kit's mismatch |
| `make coupling_sweep` | whole circuit at tt at 9, 12, 15 and 18 coupling units, phase per percent of load and per mV of tail threshold |
| `make stress` | switch terminal voltages of the bank at 1.9 V through enable and disable edges, as the trim_stress rows |
| `make bias` | vbn settling of the bias block under its tail load |
| `make blocks` | bias and buffer block benches at the corners and crossings of `doc/bias_buffer.rst` |
| `make crossings` | the shortest bench of each block at the six range crossings of `tools/crossings.toml`, and the trim search at the two tightest |
| `make layout` | the drawn core from `layout/bq_quad.tcl`, its LVS netlist and its extracted netlist with the resistor bodies |
| `make static_codes` | trim_steps and static-code runs of codes 0, 1, 2, 15, 16 and 31 at ss on the schematic (`runs/static_codes`) |
| `make model_records` | the model bench at tt, ss and ff, then the locking range against coupling and the lock time against kick timing on the model (`runs/model`) |
| `make spread_split` | the function bench on the extracted core with each part of the spread alone at its ends (`runs/spread_split`) |
| `make mismatch` | the trimmed bench over 100 fixed-seed samples at tt (`runs/mismatch`) |
| `make trim_table`, `make startup`, `make phase_noise` | frequency against code at three corners, the start-up for both kicks, and the phase-noise estimate from .noise (`runs/trim_table`, `runs/startup`, `runs/phase_noise`) |
| `make plots`, `make model_plot` | the datasheet plots under `doc/plots/` from the recorded tables |

## 6. Run time

The times below come from the sign-off run recorded in `runs/signoff`, one
run of `.ci/run` in a fresh clone with an empty HOME and the system's own
PATH on the 8 cores of the build machine, which ran two other ngspice jobs
for the first 12 minutes of it. Each ngspice run uses one thread, and a
bench's time is the sum over its run folders of the time from the first
file to the last, which stands for its CPU time.

| Bench | Runs | CPU (s) | Longest run (s) |
|---|---|---|---|
| function | 3 | 626 | 214 |
| trim_steps | 3 | 528 | 184 |
| trimmed (search and final run) | 23 | 4411 | 391 |
| supply | 3 | 355 | 121 |
| tempco | 3 | 417 | 140 |
| model (three ngspice jobs at a time, wall time) | 3 | 138 | 46 |
| bias_settle | 3 | 2 | 1 |
| trim_stress | 6 | 522 | 93 |
| disabled | 3 | 22 | 8 |
| quad (drawn core, extracted) | 3 | 157 | 52 |

The whole of `.ci/run` took 1158 s of wall time. The spec check of
`signoff/bq_lo.toml` took 926 s and its fault check 127 s of that time.
