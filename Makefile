# ------------------------------------------------------------------------
# Makefile     Build, test and sign-off targets of BQ500
# ------------------------------------------------------------------------

CONFIG ?= signoff/bq_lo.toml
CORNER ?= tt

.PHONY: all function test check-generated trim-netlist signoff bias stress blocks crossings

all: test

# ---------------------------------------------------------------- main job
function:
	signoff sim $(CONFIG) function --corner $(CORNER)

# ---------------------------------------------------------------- unit tests
test: check-generated
	tclsh tests/bq_post.test
	tclsh tests/sweeps.test
	tclsh tests/trim_stress.test
	python3 -m pytest -q tests

# ---------------------------------------------------------------- generated netlists
trim-netlist:
	tclsh tools/gen_trim.tcl > circuit/bq_trim.spice

check-generated:
	tclsh tools/gen_trim.tcl | diff -q - circuit/bq_trim.spice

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

-include tools/sweeps.mk
