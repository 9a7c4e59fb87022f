# Logarithmic amplifier

CELLS := la_core la_stage la_muldiv la_out la_bias la_pwr
CONFIG := signoff/logamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= transfer
CORNER ?= tt
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/wake_seq.spice
SEQ_RTL := build/seq/wake_seq.vvp

export TMPDIR ?= /tmp

.PHONY: all setup build netlists seq transfer sim seq_sim seq_flow model_sweep results test check signoff clean plots blocks layout layout_plot crossings range

all: build

# install the Debian packages the build and tests use, where they are missing
APT_PACKAGES := tcl tcllib make patch time gnuplot-nox
setup:
	@if echo 'package require json; package require tcltest' | tclsh > /dev/null 2>&1 && command -v patch > /dev/null \
	    && command -v gnuplot > /dev/null && test -x /usr/bin/time; then \
	  echo "tcl, tcllib, patch, time and gnuplot are installed"; \
	else \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES); \
	fi
	@for tool in ngspice xschem yosys iverilog vvp magic netgen klayout signoff; do \
	  command -v $$tool > /dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done

build: netlists seq layout

netlists: $(NETLISTS)

# netlist a leaf with xschem in batch
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "error: $@ has no .subckt $*"; rm -f $@; exit 1)

seq: $(SEQ) $(SEQ_RTL)

# synthesise the sequencer to kit cells and write it as SPICE
build/seq/wake_seq.json: rtl/wake_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	SEQ_OUT=build/seq yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

$(SEQ): build/seq/wake_seq.json scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl $< $(KIT_CELLS) $@

# compile the RTL under its d_cosim top for the whole-IP benches, in ns and ps
$(SEQ_RTL): rtl/wake_seq.sv model/wake_seq_cosim.sv
	@mkdir -p build/seq
	echo '+timescale+1ns/1ps' > build/seq/timescale.f
	iverilog -g2012 -c build/seq/timescale.f -s wake_seq_cosim -o $@ model/wake_seq_cosim.sv rtl/wake_seq.sv

# main job: the typical-corner transfer curve. signoff sim exits non-zero when a row misses,
# so the curve is printed whenever this run wrote its figures, and a run that wrote none fails.
TRANSFER_LOG := build/signoff/logamp.sim.transfer/spec/transfer/tt/post.log
transfer: setup build
	@rm -f $(TRANSFER_LOG)
	@signoff sim $(CONFIG) transfer --corner tt || echo "signoff sim: a row missed or a run failed, see above"
	@grep -q '^slope_na_dec = ' $(TRANSFER_LOG) 2>/dev/null || { echo "error: the transfer run at tt wrote no figures"; exit 1; }
	@cat $(TRANSFER_LOG)

# one bench at one corner while designing
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# self-checking bench of the sequencer around the model, in Icarus
seq_sim: model/logamp.sv rtl/wake_seq.sv tests/seq/logamp_tb.sv
	tclsh scripts/seq_sim.tcl | tee build/seq_sim.log
	@grep -q '^failures = 0$$' build/seq_sim.log
	@grep -q '^unknown_outputs = 0$$' build/seq_sim.log

# the sequencer through the stock OpenROAD flow at the slow and fast corners, into build/seq_flow
seq_flow: rtl/wake_seq.sv flow/config.mk flow/constraint.sdc
	tclsh scripts/seq_flow.tcl

# measurement tests, closing on one 'N passed, N failed' line
test: seq_sim
	tclsh tests/all.tcl

# sign off every configuration at once, print each log, and fail at the end if any failed
signoff: build
	@mkdir -p build/signoff
	@status=0; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config > build/signoff/$$name.log"; \
	  signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat build/signoff/$$name.log; \
	done; \
	echo "==== open items (signoff/pending)"; cat signoff/pending; exit $$status

check: setup build test signoff

clean:
	rm -rf build

# block benches with operating points, at the two extreme corners
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
blocks: build
	@for bench in $(BLOCK_BENCHES); do for corner in ss_cold ff_hot; do \
	  echo "block bench $$bench at $$corner"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# datasheet plots from a sign-off run folder that holds spec/, with the model bench's run in MODEL,
# each named below the picture by LABEL
RUN ?= build/signoff/logamp
MODEL ?= $(RUN)
PLOTS ?= doc/plots
plots:
	@if command -v gnuplot > /dev/null && command -v tclsh > /dev/null; then \
	  echo "gnuplot and tclsh are installed"; \
	else \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox tcl; \
	fi
	tclsh scripts/plots.tcl $(RUN) $(MODEL) $(PLOTS) "$(LABEL)"

# datasheet tables from the sign-off runs under SIGNOFF_RUNS, named by LABEL
SIGNOFF_RUNS ?= build/signoff
LABEL ?= the sign-off runs in $(SIGNOFF_RUNS)
CORNER_ROWS := conformance slope_tempco function stability startup startup_bias startup_low_input \
  function_ready_window function_output_charge model_agreement \
  muldiv_ratio_worst ref_drain_diff
CROSSINGS := ff_hot_lv,ss_cold_hv,ss_rlow,ff_rhigh
CROSSING_ROWS := conformance_crossing slope_crossing error_crossing slope_tempco_crossing stability_crossing \
  muldiv_ratio_worst ref_drain_diff
results:
	tclsh scripts/results_table.tcl $(SIGNOFF_RUNS)/logamp/spec/table.md doc/results_logamp.rst "$(LABEL)" \
	  signoff/logamp.limits.toml signoff/logamp.toml
	tclsh scripts/corner_table.tcl $(SIGNOFF_RUNS)/logamp/spec/values.csv doc/results_corners.rst "$(LABEL)" \
	  $(CORNER_ROWS)
	tclsh scripts/results_table.tcl $(SIGNOFF_RUNS)/core/spec/table.md doc/results_core.rst "$(LABEL)" signoff/core.toml
	tclsh scripts/results_table.tcl $(SIGNOFF_RUNS)/crossings/spec/table.md doc/results_crossings.rst "$(LABEL)" \
	  signoff/crossings.toml
	tclsh scripts/corner_table.tcl -corners $(CROSSINGS) $(SIGNOFF_RUNS)/crossings/spec/values.csv \
	  doc/results_crossing_corners.rst "$(LABEL)" $(CROSSING_ROWS)

# model from 100 pA to 10 uA at each corner's parameters, recorded for the datasheet
model_sweep:
	tclsh scripts/model_sweep.tcl $(RUN) doc/model_sweep.csv doc/plots/model_sweep.png "$(LABEL)"

# draw la_core in Magic in batch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/la_core.gds
PYTHON_EXE ?= python3

layout: $(LAYOUT)

$(LAYOUT): layout/la_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/la_core.tcl < /dev/null
	@test -s $@ || (echo "error: $@ was not written"; exit 1)

# picture of the drawn core for the documents
layout_plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_la_core.py $(LAYOUT) doc/plots/la_core.png

# whole-IP benches once at the crossing corners, outside CI
WHOLE_BENCHES := function wakeup startup pd
crossings: build
	@mkdir -p build/crossings
	@cp signoff/crossings.toml build/crossings/whole.toml
	@for bench in $(WHOLE_BENCHES); do \
	  printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\npost = "tclsh scripts/bench_post.tcl %s"\n' \
	    $$bench $$bench $$bench >> build/crossings/whole.toml; \
	done
	signoff sim build/crossings/whole.toml $(WHOLE_BENCHES) --corner ff_hot_lv,ss_cold_hv,ss_rlow,ff_rhigh \
	  --out build/crossings/run | tee build/crossings/run.log

# Out-of-range input at the sign-off corners, outside CI, since no row of the specification
# judges them: the DC points (range), the recovery with EN held high (la_analog) and the
# whole-IP recovery by an EN pulse, with one core a run
RANGE_CORNERS ?= tt,ss_cold,ff_hot
range: build
	@mkdir -p build/range
	signoff sim $(CONFIG) range recovery_en_high recovery_en_pulse --corner $(RANGE_CORNERS) \
	  --out build/range/run | tee build/range/run.log
