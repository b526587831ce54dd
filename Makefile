# NITRO build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
# Debian's own Python, which .ci/install-packages gives pytest and matplotlib; the python3 first on PATH
# can be another one
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup seq flow layout rules picture wakeup test unit signoff pending clean crossings crossing-runs crossing-report wakeup-mismatch model-params monitor plots seq-record

all: seq layout

# Tools and the one Python package the tests import. The EDA tools and the kit come with the machine,
# the Debian packages from .ci/install-packages.
setup:
	@for tool in ngspice yosys yosys-abc sby iverilog vvp openroad magic signoff $(PYTHON) $(PYTHON_EXE); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f $(STDCELL_SPICE) || { echo "missing kit: $(STDCELL_SPICE)" >&2; exit 1; }
	@test -f $${FLOW_HOME:-/opt/orfs/flow}/Makefile || { echo "missing ORFS flow: $${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
	@$(PYTHON) -c 'import pytest' 2>/dev/null || \
	  { echo "$(PYTHON) has no pytest: install the Debian package python3-pytest (.ci/install-packages)" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "$(PYTHON_EXE) has no klayout module" >&2; exit 1; }

# sequencer mapped to sg13g2_stdcell and written as a transistor-level netlist, and the benches' clock
seq: build/seq/nitro_seq.spice build/seq/sg13g2_stdcell_logic.spice tb/bench_clock.spice

build/seq/nitro_seq.v: rtl/nitro_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

build/seq/nitro_seq.spice: build/seq/nitro_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(STDCELL_SPICE) -o $@

# the benches' clock, committed beside its script
tb/bench_clock.spice: scripts/bench_clock.py
	$(PYTHON) scripts/bench_clock.py -o $@

# run-time copies of the cells and devices with the gate current off (doc/design_notes.md)
build/seq/sg13g2_stdcell_logic.spice: scripts/logic_models.py
	$(PYTHON) scripts/logic_models.py $(MODELS) $(STDCELL_SPICE) build/seq

# nitro_seq placed and routed by the stock ORFS flow on one core, from an empty folder each time
flow: build/flow/nitro_seq.v

build/flow/nitro_seq.v: rtl/nitro_seq.sv scripts/seq_flow.sh $(wildcard flow/nitro_seq/*)
	bash scripts/seq_flow.sh build/flow

# nitro_ref drawn from the kit's device generators; a script that stops early writes no GDS
layout: build/layout/nitro_ref.gds

build/layout/nitro_ref.gds: layout/nitro_ref.tcl $(wildcard spice/nitro_*.spice)
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nitro_ref.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep '^nitro_ref:' build/layout/magic.log
	@test -f $@ || { echo "layout/nitro_ref.tcl wrote no GDS, see build/layout/magic.log" >&2; exit 1; }

# our own LU.b and wide-metal measurement on the built GDS, stopping on any violation
rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py --check build/layout/nitro_ref.gds nitro_ref

# the README's picture of the layout, committed beside its script
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/nitro_ref.gds doc/nitro_ref_layout.png 700

# A long simulation started in the background as sim, with the elapsed time and the line of the recipe's own
# progress function printed every minute. The recipe ends with the simulation's exit code.
WAIT_WITH_PROGRESS = start=$$(date +%s); next=60; \
	while kill -0 $$sim 2>/dev/null; do \
	  sleep 1; elapsed=$$(( $$(date +%s) - start )); \
	  if [ $$elapsed -ge $$next ]; then echo "$$elapsed s: $$(progress)"; next=$$(( next + 60 )); fi; \
	done; \
	wait $$sim

# Main job: one wake-up at the typical corner, about 15 minutes. The deck writes its simulated time to
# progress.txt every 10 us, because ngspice prints nothing while a transient runs.
wakeup: setup seq layout
	@rm -rf build/wakeup
	@progress() { cat build/wakeup/spec/wakeup/tt/progress.txt 2>/dev/null || echo "wakeup at tt: starting"; }; \
	signoff sim signoff/nitro.toml wakeup --corner tt --out build/wakeup & sim=$$!; \
	$(WAIT_WITH_PROGRESS)

# Own tests, then the whole sign-off; the open list is printed whatever the verdict.
# The builds and the unit tests go side by side, because the flow alone takes over a minute.
test: setup
	@$(MAKE) --no-print-directory -j4 seq flow layout unit
	@$(MAKE) --no-print-directory signoff; rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

unit: setup
	$(PYTHON) -m pytest -q tests

# Crossings outside CI: the macro-alone wake-up at every process, both supply ends and both temperature
# ends (tb/crossings.toml), and tt at 1.2 V and 27 C as the feed current's reference. Each case gets its
# own folder and log under build/crossings/, and a status file with signoff's exit code and the wall time.
# A run that stops or leaves a row unmeasured is printed as FAILED, and the target then ends non-zero. A
# missed row is printed and counted, and does not change the exit code. CROSSING_FLAGS=--schematic runs
# the schematic. Each signoff sim gets -j 1, because it would otherwise run a case's points side by side.
CROSSING_BENCH := wakeup_ref
CROSSING_JOBS := 2
CROSSING_FLAGS :=
CROSSING_REFERENCE := tt
CROSSING_CASES := $(foreach process,tt ss ff sf fs,$(foreach supply,low high,$(foreach temperature,cold hot,$(process)_$(supply)_$(temperature))))
CROSSING_RUNS := $(foreach case,$(CROSSING_REFERENCE) $(CROSSING_CASES),build/crossings/$(case).status)

crossings: setup seq layout
	rm -rf build/crossings
	-$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	@$(MAKE) --no-print-directory crossing-report; report=$$?; \
	$(PYTHON) scripts/crossing_summary.py build/crossings $(CROSSING_BENCH) $(CROSSING_REFERENCE) $(CROSSING_CASES); \
	summary=$$?; test $$report = 0 && test $$summary = 0

# A run has figures when signoff printed a row for it and left none unmeasured. signoff exits non-zero for
# a missed row too, so its exit code alone can't tell a miss from a stop.
crossing-report:
	@failed=0; missed=0; \
	for case in $(CROSSING_REFERENCE) $(CROSSING_CASES); do \
	  run=build/crossings/$$case; \
	  { read status seconds < $$run.status; } 2>/dev/null || { status=none; seconds=0; }; \
	  if [ "$$status" = none ] || ! grep -q "^row " $$run.log 2>/dev/null || grep -q "not measured" $$run.log; then \
	    verdict="FAILED, no figures"; failed=$$((failed + 1)); \
	  elif grep -q "^row .*, missed" $$run.log; then verdict="ran, missed a row"; missed=$$((missed + 1)); \
	  else verdict="ran, every row met"; fi; \
	  echo "== $(CROSSING_BENCH) at $$case: $$verdict (exit $$status, $$seconds s)"; \
	  grep -v "^Not a sign-off" $$run.log 2>/dev/null | cut -c1-400; \
	done; \
	echo "crossing runs: $(words $(CROSSING_RUNS)), without figures: $$failed, with a missed row: $$missed"; \
	test $$failed = 0

crossing-runs: $(CROSSING_RUNS)

build/crossings/%.status:
	@mkdir -p $(@D)
	@echo "crossing run: $(CROSSING_BENCH) at $*"
	@start=$$(date +%s); \
	signoff sim tb/crossings.toml $(CROSSING_BENCH) --corner $* --samples 0 -j 1 $(CROSSING_FLAGS) \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	echo "$$? $$(($$(date +%s) - start))" > $@

# Thirty fixed-seed mismatch samples of nitro_ref's own wake-up (wakeup_ref) at the two corners where the
# wake-up is worst, MISMATCH_JOBS simulations at a time (two by default), outside CI. Each sample is judged
# against its own settled run. signoff exits non-zero for a missed row, so the table's script alone sets the exit code, and it
# fails when a sample gave no figures. MISMATCH_OPTIONS=--schematic simulates the schematic.
WAKEUP_SAMPLES := 30
WAKEUP_CORNERS := ss_hot_low ff_cold_high
MISMATCH_OPTIONS ?=
MISMATCH_JOBS ?= 2

wakeup-mismatch: setup seq layout
	@mkdir -p build/wakeup_mismatch
	-@for corner in $(WAKEUP_CORNERS); do \
	  rm -rf build/wakeup_mismatch/$$corner; \
	  progress() { echo "wakeup_ref at $$corner, samples done: $$(ls build/wakeup_mismatch/$$corner/spec/wakeup_ref/*/wakeup_ref_high.dat 2>/dev/null | wc -l) of $(WAKEUP_SAMPLES)"; }; \
	  signoff sim signoff/nitro.toml wakeup_ref --corner $$corner --samples $(WAKEUP_SAMPLES) -j $(MISMATCH_JOBS) $(MISMATCH_OPTIONS) \
	    --out build/wakeup_mismatch/$$corner > build/wakeup_mismatch/$$corner.log 2>&1 & sim=$$!; \
	  $(WAIT_WITH_PROGRESS); \
	done
	$(PYTHON) scripts/wakeup_mismatch.py $(foreach corner,$(WAKEUP_CORNERS),\
	  $(foreach sample,$(shell seq $(WAKEUP_SAMPLES)),build/wakeup_mismatch/$(corner)/spec/wakeup_ref/$(corner)_sample_$(sample)))

# Model parameters at each corner from the model bench, copied to model/params/CORNER.txt, which the
# sequencer's testbench reads. The files are generated and committed.
MODEL_CORNERS := tt ss_cold ff_hot ss_hot_low ff_cold_high

model-params: setup seq layout
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/nitro.toml model --corner $$corner --out build/model/$$corner > build/model/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(MODEL_CORNERS); do \
	  grep -v "^Not a sign-off" build/model/$$corner.log; \
	  test -f build/model/$$corner/spec/model/$$corner/params.txt || { echo "no parameters at $$corner" >&2; exit 1; }; \
	  cp build/model/$$corner/spec/model/$$corner/params.txt model/params/$$corner.txt; \
	done

# The sequencer's long record, outside CI: 10,000 random enable sequences on the model, 500 a run at
# four fixed seeds and each of the five corners, two runs at a time. It ends non-zero on any failure.
seq-record:
	bash tb/seq_tb.sh record

# Settled output at the skewed corners sf and fs, outside CI (tb/monitor.toml)
monitor: setup seq layout
	@mkdir -p build/monitor
	@for corner in sf fs; do \
	  signoff sim tb/monitor.toml model --corner $$corner --out build/monitor/$$corner > build/monitor/$$corner.log 2>&1 & \
	done; wait
	@for corner in sf fs; do grep -v "^Not a sign-off" build/monitor/$$corner.log; \
	  grep -q "^model $$corner: " build/monitor/$$corner.log || { echo "no figures at $$corner" >&2; exit 1; }; done

# The datasheet's plots from a finished sign-off run (RUN names its build folder)
RUN ?= build/signoff/nitro
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  { echo "$(PYTHON) has no matplotlib: install the Debian package python3-matplotlib (.ci/install-packages)" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc

# The two sign-off runs go side by side, because the macro's own run (DRC, LVS, extraction, tc) is short
# beside the cycle bench, the critical path of the other. signoff/nitro.toml prints as it runs;
# signoff/nitro_ref.toml writes to build/logs/nitro_ref.log, printed in full after. Each ends with its exit
# code and wall time, and a missing or unread exit code counts as a failure.
signoff:
	@mkdir -p build/logs; rm -f build/logs/nitro_ref.*
	@( start=$$(date +%s); signoff run signoff/nitro_ref.toml > build/logs/nitro_ref.log 2>&1; \
	   echo $$? > build/logs/nitro_ref.rc; echo $$(( $$(date +%s) - start )) > build/logs/nitro_ref.seconds ) & \
	start=$$(date +%s); signoff run signoff/nitro.toml; second=$$?; \
	echo "== signoff/nitro.toml: exit $$second, $$(( $$(date +%s) - start )) s"; \
	wait; \
	echo "== signoff run signoff/nitro_ref.toml"; cat build/logs/nitro_ref.log; \
	first=$$(cat build/logs/nitro_ref.rc 2>/dev/null); case "$$first" in ''|*[!0-9]*) first=99;; esac; \
	echo "== signoff/nitro_ref.toml: exit $$first, $$(cat build/logs/nitro_ref.seconds 2>/dev/null) s"; \
	exit $$(( first > second ? first : second ))

pending:
	@echo "== signoff/pending =="
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

clean:
	rm -rf build
