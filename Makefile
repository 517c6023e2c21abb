# Gigdq make targets: netlist (xschem leaf cells -> build/netlist), channel (fit and check),
# lane (the lane at tt, with its eye plot), test (everything CI runs).
SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
export PDK_ROOT
export PDK   := ihp-sg13g2
PYTHON       ?= python3
CELLS        := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS     := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
# xschem wants a user folder before a batch netlist; parallel runs keep undo in memory.
XSCHEM       := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: deps netlist channel channel-fit lane lane-mix logic logic-unit test clean
netlist: $(NETLISTS)

# a netlist carries its sub-cells' definitions, so any schematic or symbol remakes it
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch) $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/netlist
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

clean:
	rm -rf build

# channel: check the committed SPICE view against the scikit-rf reference (build/channel).
# channel-fit regenerates the view (and its plot) from channel/fit_channel.py; run it after
# changing the generator and commit both, since a clone's file times say nothing.
channel:
	$(PYTHON) channel/check_channel.py

channel-fit:
	$(PYTHON) channel/fit_channel.py

# ---- the Python packages the benches, model and tests import (PyPI), when one is missing
PYPKGS := numpy scipy scikit-rf matplotlib pytest cocotb
deps:
	@$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, pytest, cocotb, cocotb_tools" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYPKGS)

# ---- the lane at tt: signoff's simulation of the lane bench, its steps as they run, its rows,
# figures and eye plot (doc/plots/eye_tt.png) whether or not a row is missed
lane: deps netlist layout
	bash benches/lane_tt.sh

# ---- a lane with some blocks behavioural (development; never signed off): BEHAV="mux4 predrv"
BEHAV ?= all
CORNER ?= tt
lane-mix: netlist
	$(PYTHON) benches/plain_run.py benches/lane.sp --corner $(CORNER) --behav "$(BEHAV)" \
	  --tag mix --post "$(PYTHON) benches/lane_post.py"

benches/lane_stim.inc: benches/lane_stim.py benches/prbs.py
	$(PYTHON) benches/lane_stim.py

# ---- outside CI: the spread deck's other phases and signs (30 ps on c0, c2, c3 either way, and
# -30 ps on c1; the lane bench runs +30 ps on c1) at the three corners, one corner after another, then build/qec/sweep.md
.PHONY: qec-sweep
qec-sweep: netlist
	for c in tt ss_hot ff_cold; do $(PYTHON) benches/gigdq.py qec_sweep --corner $$c || exit 1; done
	$(PYTHON) benches/gigdq.py qec_table

# ---- outside CI: the lane on four fixed-seed mismatch samples at each of the twelve crossings of
# supply, temperature and MOS corner (signoff/lane_crossed.toml, doc/crossed_corners.md); its
# verdict and each sample's errors, bits and sampling offsets go to build/lane_crossed/summary.md
.PHONY: lane-crossed
lane-crossed: deps netlist layout
	mkdir -p build/lane_crossed
	signoff run signoff/lane_crossed.toml > build/lane_crossed/signoff.out 2>&1; \
	  rc=$$?; tail -n 1 build/lane_crossed/signoff.out; \
	  $(PYTHON) benches/lane_crossed.py build/signoff/lane_crossed build/lane_crossed/summary.md; exit $$rc

# ---- the logic: its cocotb suite against the model, and its reset and Yosys tests
logic:
	$(PYTHON) benches/logic.py
logic-unit:
	$(PYTHON) -m pytest -q tests/logic

# ---- mux4's layout: layout/mux4.tcl in Magic writes build/layout/mux4.gds and mux4.mag
.PHONY: layout
layout:
	@mkdir -p build/layout && rm -f build/layout/mux4.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/mux4.tcl > build/layout/magic.log 2>&1 < /dev/null || { tail build/layout/magic.log; exit 1; }
	@grep -q '^mux4: ' build/layout/magic.log && test -s build/layout/mux4.gds \
	  || { grep -i -m5 'error' build/layout/magic.log; echo "layout: magic wrote no mux4.gds"; exit 1; }

# ---- everything CI runs (README: make test)
test: deps netlist
	bash tests/run.sh
