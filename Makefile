# ------------------------------------------------------------------------
# Makefile     Build, test and sign-off targets of BQ500
# ------------------------------------------------------------------------

CONFIG ?= signoff/bq_lo.toml
CORNER ?= tt

.PHONY: all function test check-generated trim-netlist schematic-top signoff bias stress blocks crossings
.PHONY: layout gds lvs-netlist layout-png quad-signoff model

all: test

# ---------------------------------------------------------------- main job
function:
	signoff sim $(CONFIG) function --corner $(CORNER)

# ---------------------------------------------------------------- unit tests
test: check-generated model layout
	tclsh tests/bq_post.test
	tclsh tests/sweeps.test
	tclsh tests/phase_budget.test
	tclsh tests/trim_stress.test
	tclsh tests/model_bench.test
	tclsh tests/plots.test
	tclsh tests/phase_noise.test
	tclsh tests/spread_split.test
	tclsh tests/mismatch.test
	tclsh tests/body_cap.test
	python3 -m pytest -q tests

# ---------------------------------------------------------------- generated netlists
trim-netlist:
	tclsh tools/gen_trim.tcl > circuit/bq_trim.spice

schematic-top:
	tclsh tools/gen_schematic_top.tcl > bench/schematic_top.spice

check-generated:
	tclsh tools/gen_trim.tcl | diff -q - circuit/bq_trim.spice
	tclsh tools/gen_schematic_top.tcl | diff -q - bench/schematic_top.spice

# ---------------------------------------------------------------- sign-off
signoff:
	signoff run $(CONFIG)

# ---------------------------------------------------------------- block benches, outside CI
bias:
	signoff sim $(CONFIG) bias_settle --corner $(CORNER)

stress:
	signoff sim $(CONFIG) trim_stress --corner $(CORNER) --at vdd=1.9

blocks:
	tclsh tools/block_runs.tcl

crossings:
	mkdir -p runs/crossings
	tclsh tools/crossings.tcl > runs/crossings/figures.txt

# ---------------------------------------------------------------- behavioural model
model: build/model/bq_core.osdi

build/model/bq_core.osdi: model/bq_core.va
	mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------- layout of bq_quad
# The cw_* wire loads and the xbody_* resistor body capacitors stay in the
# simulated schematic and leave the LVS netlist only. build/lvs/bq_quad.spice
# carries its sub-cells too.
LVS_CELLS = bq_core bq_trim bq_couple
LVS_DROP  = -e '^cw_' -e '^xbody_'

lvs-netlist:
	mkdir -p build/lvs
	for f in circuit/*.spice; do grep -iv $(LVS_DROP) $$f > build/lvs/$$(basename $$f); done
	cat $(LVS_CELLS:%=build/lvs/%.spice) circuit/bq_quad.spice | grep -iv $(LVS_DROP) > build/lvs/bq_quad.spice

gds: lvs-netlist
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bq_quad.tcl < /dev/null

# Magic's netlist of the drawn core with the body capacitance of every
# res_generic_po added. Both configurations simulate this one. Emptying
# the extracted entry makes signoff write Magic's own netlist, and the old
# copy goes first, so that a failed extraction leaves none behind.
BODY_NETLIST = build/extracted/bq_quad_body.spice

layout: gds
	rm -f $(BODY_NETLIST)
	signoff extract signoff/bq_quad.toml bq_quad -D extracted=
	tclsh tools/body_cap.tcl add build/extracted/bq_quad.spice > $(BODY_NETLIST).part
	mv $(BODY_NETLIST).part $(BODY_NETLIST)

layout-png:
	$(PYTHON_EXE) tools/layout_png.py build/layout/bq_quad.gds doc/layout.png

quad-signoff: layout
	signoff run signoff/bq_quad.toml --only drc,lvs

-include tools/sweeps.mk
