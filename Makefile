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
PLOTS      := build/plots
SIGNOFF_OUT ?= build/signoff
MODEL_DIR  := build/model/$(CORNER)
PLOT_PY    ?= build/venv/bin/python

.PHONY: all test unit signoff sim corners mc seq-netlist cases clean \
        layout drc lvs pex model seq plots plots-png plot-ac plot-wake datasheet

all: seq-netlist

# logic
build/seq/aitpass_seq.json: rtl/aitpass_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/aitpass_seq.sp: build/seq/aitpass_seq.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

seq-netlist: build/seq/aitpass_seq.sp

# the self-checking bench around the model, the reset test (RTL and gate
# netlist) and the stock ORFS flow with OpenSTA at the slow and fast corners
seq: seq-netlist
	bash scripts/seq_bench.sh
	bash scripts/seq_reset.sh
	bash scripts/seq_flow.sh

# tests and sign-off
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

# design work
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

# datasheet
# Each plot's runs go to build/plots with the commit they ran beside them.
# signoff sim exits 1 at the corners where the tt-only rows (f0_typical,
# gain_f0) miss their limits, so the plot scripts, not its exit code, check
# each run's files and figures.
plots: plot-ac plot-wake

plot-ac: seq-netlist layout
	@mkdir -p $(PLOTS)
	@for c in $(CORNERS); do \
	  echo "signoff sim ac --corner $$c"; \
	  $(SIGNOFF) sim $(CONFIG) ac --corner $$c --samples 0 --out $(PLOTS)/ac_$$c -j 2 > $(PLOTS)/ac_$$c.log; \
	  git describe --always --dirty > $(PLOTS)/ac_$$c/commit; \
	done
	$(PYTHON) scripts/plot_ac.py doc/ac_corners.png $(addprefix $(PLOTS)/ac_,$(CORNERS))

plot-wake: seq-netlist layout
	@mkdir -p $(PLOTS)
	-$(SIGNOFF) sim $(CONFIG) wake --corner tt --samples 0 --out $(PLOTS)/wake_tt -j 2 > $(PLOTS)/wake_tt.log
	git describe --always --dirty > $(PLOTS)/wake_tt/commit
	$(PYTHON) scripts/plot_wake.py doc/wake.png $(PLOTS)/wake_tt

plots-png:
	$(PYTHON) scripts/plot_ac.py doc/ac_corners.png $(addprefix $(PLOTS)/ac_,$(CORNERS))
	$(PYTHON) scripts/plot_wake.py doc/wake.png $(PLOTS)/wake_tt

# RUN names the run (it is printed above the table); SIGNOFF_OUT is its
# build/signoff folder, e.g. that of a CI clone.
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet: name the run, RUN="the CI run of commit ..."'; exit 1; }
	$(PYTHON) scripts/datasheet_table.py --core $(SIGNOFF_OUT)/ap_core/spec/values.csv \
	  $(SIGNOFF_OUT)/aitpass/spec/values.csv "$(RUN)"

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

clean:
	rm -rf build
