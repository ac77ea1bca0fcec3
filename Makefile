PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout model layout-rules test sim crossings linearity clean

all: rtl layout model

# SEQUENCER FOR D_COSIM
# ngspice loads the compiled design through its own ivlng VPI module, so a plain vvp file is enough.
rtl: build/lna_selftest.vvp

build/lna_selftest.vvp: rtl/lna_selftest.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# BEHAVIOURAL MODEL
OPENVAF ?= openvaf

model: build/itabi_lna.osdi

build/itabi_lna.osdi: model/itabi_lna.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# DRAWN CELLS
# Each script places the kit's PCells through KLayout's own Python, which holds the pya module.
# The kit's PCell library writes and then deletes a file of a fixed name in the temp folder as it
# loads, so two drawings at once (two planted-fault copies building together) can delete each
# other's file and crash. Each drawing gets a temp folder of its own inside its tree.
DRAWN := lna_core lna_bias lna_switch

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(@D) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT_PYTHON) $< $@

# The kit's LU.b and wide-metal spacing rules, measured by our own script on each drawn cell
layout-rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# CI
# pytest exits non-zero when it collects no test, so an empty suite fails here.
# A layout rule violation fails the target after the sign-off runs, so that their reports are still made.
test: all
	$(PYTHON) -m pytest
	@echo "Pending rows:"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	@status=0; $(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds) || status=1; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# WHOLE MACRO AT TT
# One run, without the mismatch samples that the function_mismatch row would add.
sim: all
	@$(SIGNOFF) sim signoff/lna.toml system --corner tt --samples 0 > build/sim_system.log 2>&1; status=$$?; \
	cat build/sim_system.log; \
	grep -o 'selftest_pass=[^,]*' build/sim_system.log || status=1; \
	exit $$status

# CROSSINGS OF THE SPECIFIED RANGES
# Outside CI. Writes doc/crossings.rst, and exits non-zero on any missed row, fallback or failed run.
crossings: all
	$(PYTHON) benches/crossings.py

# LINEARITY OF THE MODEL AGAINST THE TRANSISTORS
# Outside CI. Five two-tone levels at each locked corner, at most three ngspice runs at once.
# Writes doc/linearity.rst, and exits non-zero on any failed run.
linearity: all
	$(PYTHON) benches/linearity.py

clean:
	rm -rf build

# SELF-TEST LOGIC
# The sequencer's self-checking bench and reset test, and its OpenROAD flow into build/flow.
.PHONY: logic flow

logic:
	$(PYTHON) benches/logic_bench.py

flow:
	flow/run.sh

# DATASHEET
# Outside CI. Draws doc/img/*.png and writes the tables of doc/datasheet.rst from one signoff run.
# MODEL_RUN names another run that holds the model bench, for a run made without it. RUN_NAME says
# what the run was (its commit and date), and heads the model cards written to model/cards/.
.PHONY: plots
RUN ?= build/signoff/lna
MODEL_RUN ?= $(RUN)
RUN_NAME ?=

plots: layout
	$(PYTHON) doc/plots.py $(RUN) --model-run $(MODEL_RUN)
	$(PYTHON) doc/datasheet_tables.py $(RUN) --model-run $(MODEL_RUN) --run-name "$(RUN_NAME)"
