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

.PHONY: netlist channel channel-fit lane lane-mix logic logic-unit test clean
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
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

# ---- the lane at tt: signoff's simulation of the lane bench, then the eye plot
lane: netlist
	signoff sim signoff/gigdq.toml lane --corner tt
	$(PYTHON) benches/plot_eye.py build/signoff/gigdq.sim.lane/spec/lane/tt/lane doc/plots/eye_tt.png

# ---- a lane with some blocks behavioural (development; never signed off): BEHAV="mux4 predrv"
BEHAV ?= all
CORNER ?= tt
lane-mix: netlist
	$(PYTHON) benches/plain_run.py benches/lane.sp --corner $(CORNER) --behav "$(BEHAV)" \
	  --tag mix --post "$(PYTHON) benches/lane_post.py"

benches/lane_stim.inc: benches/lane_stim.py benches/prbs.py
	$(PYTHON) benches/lane_stim.py

# ---- the logic: its cocotb suite against the model, and its reset and Yosys tests
logic:
	$(PYTHON) benches/logic.py
logic-unit:
	$(PYTHON) -m pytest -q tests/logic

# ---- everything CI runs (README: make test)
test: netlist
	bash tests/run.sh
