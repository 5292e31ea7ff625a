# ------------------------------------------------------------------------
# Makefile     Build, test and sign-off targets of BQ500
# ------------------------------------------------------------------------

CONFIG ?= signoff/bq_lo.toml
CORNER ?= tt

# ---------------------------------------------------------------- built inputs
# Every simulation loads the compiled model, and every deck that reaches
# bq_quad takes the drawn core with its resistor bodies, so the benches
# depend on them all.
MODEL     = build/model/bq_core.osdi
GDS       = build/layout/bq_quad.gds
LVS       = build/lvs/bq_quad.spice
EXTRACTED = build/extracted/bq_quad.spice
BODY      = build/extracted/bq_quad_body.spice
BUILT     = $(MODEL) $(GDS) $(LVS) $(BODY)
DRAWN     = circuit/bq_core.spice circuit/bq_trim.spice circuit/bq_couple.spice

.PHONY: all function test check-generated trim-netlist schematic-top signoff bias stress blocks crossings
.PHONY: layout gds lvs-netlist layout-png quad-signoff model pytest-python extracted junctions mim_unit

all: test

# ---------------------------------------------------------------- main job
# The whole LO at one corner, both kicks: figures with units, the view of
# each cell and a plot of the four outputs from the enable edge.
function: $(BUILT)
	tclsh tools/startup.tcl --config $(CONFIG) --corner $(CORNER) --out build/function \
		--results "" --png "" --outputs-png build/function/startup_outputs.png

# ---------------------------------------------------------------- unit tests
test: check-generated $(BUILT) build/pytest-python junctions mim_unit
	tclsh tests/bq_post.test
	tclsh tests/sweeps.test
	tclsh tests/phase_budget.test
	tclsh tests/trim_stress.test
	tclsh tests/model_bench.test
	tclsh tests/plots.test
	tclsh tests/phase_noise.test
	tclsh tests/spread_split.test
	tclsh tests/mismatch.test
	tclsh tests/junctions.test
	tclsh tests/mim_unit.test
	tclsh tests/body_cap.test
	tclsh tests/static_codes.test
	$$(cat build/pytest-python) -m pytest -q tests

# The python3 on PATH where it has pytest, else a virtual environment under
# build/ with pytest from PyPI, because Debian's own python3 refuses pip
# outside one.
build/pytest-python:
	mkdir -p build
	if python3 -c 'import pytest' 2>/dev/null; then \
		command -v python3 > $@; \
	else \
		python3 -m venv build/venv && \
		build/venv/bin/python3 -m pip install --quiet --disable-pip-version-check pytest && \
		echo $(CURDIR)/build/venv/bin/python3 > $@; \
	fi

# ---------------------------------------------------------------- generated netlists
trim-netlist:
	tclsh tools/gen_trim.tcl > circuit/bq_trim.spice

schematic-top:
	tclsh tools/gen_schematic_top.tcl > bench/schematic_top.spice

check-generated:
	tclsh tools/gen_trim.tcl | diff -q - circuit/bq_trim.spice
	tclsh tools/gen_schematic_top.tcl | diff -q - bench/schematic_top.spice

# ---------------------------------------------------------------- sign-off
signoff: $(BUILT)
	signoff run $(CONFIG)

# ---------------------------------------------------------------- block benches, outside CI
bias: $(BUILT)
	signoff sim $(CONFIG) bias_settle --corner $(CORNER)

stress: $(BUILT)
	signoff sim $(CONFIG) trim_stress --corner $(CORNER) --at vdd=1.9

blocks: $(BUILT)
	tclsh tools/block_runs.tcl

crossings: $(BUILT)
	mkdir -p runs/crossings
	tclsh tools/crossings.tcl > runs/crossings/figures.txt

# ---------------------------------------------------------------- behavioural model
model: $(MODEL)

$(MODEL): model/bq_core.va
	mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------- layout of bq_quad
# The cw_* wire loads and the xbody_* resistor body capacitors stay in the
# simulated schematic and leave the LVS netlist only. build/lvs/bq_quad.spice
# carries its sub-cells too.
LVS_CELLS = bq_core bq_trim bq_couple
LVS_DROP  = -e '^cw_' -e '^xbody_'

lvs-netlist: $(LVS)

$(LVS): $(wildcard circuit/*.spice)
	mkdir -p build/lvs
	for f in circuit/*.spice; do grep -iv $(LVS_DROP) $$f > build/lvs/$$(basename $$f); done
	cat $(LVS_CELLS:%=build/lvs/%.spice) circuit/bq_quad.spice | grep -iv $(LVS_DROP) > $@

# Magic exits 0 when the script stops on an error, so the GDS is removed
# first and must exist afterwards.
$(GDS): layout/bq_quad.tcl layout/mim_unit.tcl $(DRAWN)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bq_quad.tcl < /dev/null
	test -s $@

# Magic's netlist of the drawn core, and the same with the body capacitance
# of every res_generic_po added, which both configurations simulate.
# Emptying the extracted entry makes signoff write Magic's own netlist, and
# the old copies go first, so that a failed extraction leaves none behind.
$(EXTRACTED): $(GDS) $(LVS)
	rm -f $(EXTRACTED) $(BODY)
	signoff extract signoff/bq_quad.toml bq_quad -D extracted=

$(BODY): $(EXTRACTED) tools/body_cap.tcl
	tclsh tools/body_cap.tcl add $(EXTRACTED) > $@.part
	mv $@.part $@

# Always drawn and extracted again, because a planted fault's build calls
# it on a copy whose timestamps need not be ordered. gds draws only, for a
# fault that breaks the match.
layout:
	$(MAKE) --always-make $(GDS) $(LVS) $(EXTRACTED) $(BODY)

gds:
	$(MAKE) --always-make $(GDS) $(LVS)

layout-png: $(GDS)
	$(PYTHON_EXE) tools/layout_png.py $(GDS) doc/layout.png

quad-signoff: layout
	signoff run signoff/bq_quad.toml --only drc,lvs

# ---------------------------------------------------------------- drawn against schematic
extracted: $(EXTRACTED)

junctions: $(EXTRACTED)
	tclsh tools/junctions.tcl bq_quad $(EXTRACTED) circuit/bq_quad.spice $(LVS_CELLS:%=circuit/%.spice)

mim_unit:
	tclsh tools/mim_unit.tcl

-include tools/sweeps.mk
