# NITRO build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup seq layout rules wakeup test unit signoff pending clean

all: seq layout

# tools and the one Python package the tests import
setup:
	@for tool in ngspice yosys magic signoff $(PYTHON) $(PYTHON_EXE); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f $(STDCELL_SPICE) || { echo "missing kit: $(STDCELL_SPICE)" >&2; exit 1; }
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "$(PYTHON_EXE) has no klayout module" >&2; exit 1; }

# sequencer mapped to sg13g2_stdcell, then written as a transistor-level netlist
seq: build/seq/nitro_seq.spice build/seq/sg13g2_stdcell_logic.spice

build/seq/nitro_seq.v: rtl/nitro_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

build/seq/nitro_seq.spice: build/seq/nitro_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(STDCELL_SPICE) -o $@

# run-time copies of the cells and devices with the gate current off (doc/design_notes.md)
build/seq/sg13g2_stdcell_logic.spice: scripts/logic_models.py
	$(PYTHON) scripts/logic_models.py $(MODELS) $(STDCELL_SPICE) build/seq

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

# main job: one wake-up at the typical corner
wakeup: setup seq layout
	signoff sim signoff/nitro.toml wakeup --corner tt

# own tests, then the whole sign-off; the open list is printed whatever the verdict
test: setup seq layout unit rules
	signoff run signoff/nitro_ref.toml; first=$$?; \
	signoff run signoff/nitro.toml; second=$$?; \
	$(MAKE) --no-print-directory pending; \
	exit $$(( first > second ? first : second ))

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/nitro_ref.toml
	signoff run signoff/nitro.toml

pending:
	@echo "== signoff/pending =="
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

clean:
	rm -rf build
