# ------------------------------------------------------------------------
# sweeps.mk     Coupling, core and detuning sweeps
# ------------------------------------------------------------------------

SWEEP_ROOT := $(patsubst %/,%,$(dir $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))))
SWEEP_WORK ?= $(SWEEP_ROOT)/build/sweeps
TCLSH      ?= tclsh

SWEEP_CX     = $(TCLSH) tools/cx_sweep.tcl   --work $(SWEEP_WORK)/cx_sweep
SWEEP_CORE   = $(TCLSH) tools/core_sweep.tcl --work $(SWEEP_WORK)/core_sweep
SWEEP_DETUNE = $(TCLSH) tools/detune.tcl     --work $(SWEEP_WORK)/detune
SWEEP_BUDGET = $(TCLSH) tools/phase_budget.tcl --work $(SWEEP_WORK)/phase_budget

.PHONY: sweeps cx_sweep core_sweep detune

# Every script runs three ngspice jobs, so the sweeps go one after another
# even under make -j.
sweeps: $(BUILT)
	cd $(SWEEP_ROOT) && $(SWEEP_CX) && $(SWEEP_CORE) && $(SWEEP_DETUNE)

cx_sweep: $(BUILT)
	cd $(SWEEP_ROOT) && $(SWEEP_CX)

core_sweep: $(BUILT)
	cd $(SWEEP_ROOT) && $(SWEEP_CORE)

detune: $(BUILT)
	cd $(SWEEP_ROOT) && $(SWEEP_DETUNE)

# ---------------------------------------------------------------- phase mismatch budget
.PHONY: phase_budget coupling_sweep

phase_budget: $(BUILT)
	cd $(SWEEP_ROOT) && $(SWEEP_BUDGET)

coupling_sweep: $(BUILT)
	cd $(SWEEP_ROOT) && $(SWEEP_BUDGET) --mode sweep

# ---------------------------------------------------------------- datasheet records and plots
# trim_table and startup run signoff sim and take minutes. Every target
# that simulates needs the built model and drawn core, BUILT in the
# Makefile. Plot targets redraw from the tables under runs/ alone, except
# startup_plot, which needs the waveforms that startup left under
# build/startup.
.PHONY: trim_table startup startup_plot phase_noise plots record_tests

trim_table: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/trim_table.tcl && $(TCLSH) tools/plots.tcl freq_vs_code

startup: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/startup.tcl

startup_plot:
	cd $(SWEEP_ROOT) && $(TCLSH) tools/startup.tcl --run 0

# Takes f0 from runs/startup/figures.csv.
phase_noise: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/phase_noise.tcl

plots:
	cd $(SWEEP_ROOT) && $(TCLSH) tools/plots.tcl

record_tests:
	cd $(SWEEP_ROOT) && $(TCLSH) tests/plots.test && $(TCLSH) tests/phase_noise.test

# ---------------------------------------------------------------- untrimmed spread, part by part
# Two signoff sim runs at a time. The record goes to runs/spread_split.
.PHONY: spread_split

spread_split: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/spread_split.tcl --work $(SWEEP_ROOT)/build/spread_split --record $(SWEEP_ROOT)/runs/spread_split

# ---------------------------------------------------------------- model records
# Runs the model bench at tt, ss and ff through signoff sim, then the
# locking range and lock time on the model with the tt fit.
.PHONY: model_records model_plot

model_records: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/model_records.tcl

model_plot:
	cd $(SWEEP_ROOT) && $(TCLSH) tools/plots.tcl model_cx

# ---------------------------------------------------------------- mismatch record
# 100 fixed-seed samples of the trimmed bench at tt, four at a time, about
# an hour and a quarter. Seeds start at 1001, clear of sign-off's 1 to 20.
MISMATCH_FIRST ?= 1001
MISMATCH_COUNT ?= 100
MISMATCH_WORK  ?= $(SWEEP_ROOT)/build/mismatch

.PHONY: mismatch mismatch_record mismatch_plot

mismatch: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/mismatch.tcl --first $(MISMATCH_FIRST) --count $(MISMATCH_COUNT) \
		--work $(MISMATCH_WORK) --results runs/mismatch

mismatch_plot:
	cd $(SWEEP_ROOT) && $(TCLSH) tools/mismatch_plot.tcl --csv runs/mismatch/samples.csv \
		--png doc/plots/mismatch_histogram.png

# Rewrites the tables from the sample folders without simulating
mismatch_record:
	cd $(SWEEP_ROOT) && $(TCLSH) tools/mismatch.tcl --first $(MISMATCH_FIRST) --count $(MISMATCH_COUNT) \
		--work $(MISMATCH_WORK) --results runs/mismatch --run ""

# ---------------------------------------------------------------- code-stepped against static codes
# trim_steps and six static-code runs at ss, two at a time. The record goes
# to runs/static_codes.
.PHONY: static_codes

static_codes: $(BUILT)
	cd $(SWEEP_ROOT) && $(TCLSH) tools/static_codes.tcl
