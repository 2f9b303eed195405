# Aitpass: build, simulate and sign off the band-pass macro.
#
#   make test                          the README's test command (CI runs it)
#   make sim CORNER=tt VDD=1.2 TEMP=27 f0, Q, THD and wake-up time at one corner
#   make corners                       the same benches at every corner
#   make mc                            the ac bench over 16 fixed-seed mismatch samples
#   make seq-netlist                   synthesise the sequencer to kit cells
#   make cases                         rewrite the extractor's test cases
#   make layout                        draw the core, build/layout/ap_core.gds
#   make drc lvs pex                   signoff's checks on the drawn core (drc: and the own rule check)
#   make model CORNER=tt               the model's THD and dynamic-range sweeps (doc/model.md)
#
# Not built yet (later issues): seq.

SHELL      := /bin/bash
PYTHON     ?= python3
YOSYS      ?= yosys
SIGNOFF    ?= signoff
PDK_ROOT   ?= /opt/pdk
CONFIG     := signoff/aitpass.toml
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CORNER     ?= tt
VDD        ?= 1.2
TEMP       ?= 27
CORNERS    := tt ss_cold ss_hot ff_cold ff_hot
CORE       := signoff/ap_core.toml
CORE_GDS   := build/layout/ap_core.gds
MODEL_DIR  := build/model/$(CORNER)
PLOT_PY    ?= build/venv/bin/python

.PHONY: all test unit signoff sim corners mc seq-netlist cases clean \
        layout drc lvs pex model seq

all: seq-netlist

# --- logic -------------------------------------------------------------------
build/seq/aitpass_seq.json: rtl/aitpass_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/aitpass_seq.sp: build/seq/aitpass_seq.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

seq-netlist: build/seq/aitpass_seq.sp

# --- tests and sign-off --------------------------------------------------------
cases:
	$(PYTHON) tests/gen_cases.py

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the pending list is printed first
signoff: seq-netlist layout
	@echo "== signoff/pending (unmet figures, unbuilt rows, cells and faults)"
	@cat signoff/pending
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || rc=1; \
	done; exit $$rc

test: unit signoff

# --- design work -----------------------------------------------------------------
# One bench at one corner, nominal only (no mismatch samples).
sim: seq-netlist
	@for b in ac tone wake; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP) \
	    | grep -E "^$$b " || exit 1; \
	done

corners: seq-netlist
	@for c in $(CORNERS); do for b in ac tone wake pd idd stab startup; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --samples 0 | grep -E "^$$b " || exit 1; \
	done; done

mc: seq-netlist
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

# layout
# The drawing takes a second: always redrawn, so a changed script or patch shows.
layout:
	$(PYTHON) scripts/draw_core.py $(CORE_GDS)

drc: layout
	$(SIGNOFF) run $(CORE) --only drc
	$(PYTHON) scripts/rule_check.py --clean $(CORE_GDS)

lvs pex: layout
	$(SIGNOFF) run $(CORE) --only $@

# the model: its parameters from the model bench and the in-band noise from
# the noise bench, both at CORNER; then THD against level and the dynamic
# range on the model; the plot needs matplotlib (PLOT_PY, the venv's)
model: layout
	@mkdir -p $(MODEL_DIR)
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_DIR)/sim -j 1 \
	  | tee $(MODEL_DIR)/model.log | grep -E "^model "
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER) --samples 0 --out $(MODEL_DIR)/noise -j 1 \
	  | tee $(MODEL_DIR)/noise.log | grep -E "^noise "
	$(PYTHON) scripts/model_sweeps.py $(MODEL_DIR)/sim/spec/model/$(CORNER)/model.params $(MODEL_DIR)/noise.log $(MODEL_DIR)
	$(PLOT_PY) scripts/model_plot.py $(MODEL_DIR)/thd.csv doc/model_thd_$(CORNER).png "($(CORNER))"

seq:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
