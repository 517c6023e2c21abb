ROOT       := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_HOME  ?= /opt/orfs/flow
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_WORK  ?= $(ROOT)/build/flow
NUM_CORES  ?= 1

RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/gigdq_logic/base
REPORTS = $(FLOW_WORK)/reports/ihp-sg13g2/gigdq_logic/base
ORFS    = $(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/flow/config.mk \
          FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(FLOW_WORK) NUM_CORES=$(NUM_CORES)
DRC     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: all flow sta drc drc_extra png clean
all: flow sta drc

flow:
	mkdir -p $(FLOW_WORK)
	$(ORFS) finish

sta:
	cd $(FLOW_WORK) && RESULTS=$(RESULTS) REPORT=$(REPORTS)/slack.txt \
	  PLATFORM_DIR=$(FLOW_HOME)/platforms/ihp-sg13g2 \
	  openroad -no_init -threads $(NUM_CORES) -exit $(ROOT)/flow/sta.tcl > $(REPORTS)/sta.log 2>&1

# the kit's main rules in one KLayout run; density is the chip's
drc:
	rm -rf $(FLOW_WORK)/drc
	$(PYTHON_EXE) $(DRC) --path=$(RESULTS)/6_final.gds --topcell=gigdq_logic \
	  --run_dir=$(FLOW_WORK)/drc --mp=1 --density_thr=1 --no_density --disable_extra_rules > $(REPORTS)/drc.log 2>&1

# the extra rules too (sg13g2_maximal, 22 min here)
drc_extra:
	rm -rf $(FLOW_WORK)/drc_extra
	$(PYTHON_EXE) $(DRC) --path=$(RESULTS)/6_final.gds --topcell=gigdq_logic \
	  --run_dir=$(FLOW_WORK)/drc_extra --mp=1 --density_thr=1 --no_density > $(REPORTS)/drc_extra.log 2>&1

png:
	$(PYTHON_EXE) $(ROOT)/flow/plot.py $(RESULTS)/6_final.gds $(ROOT)/doc/plots/flow_routed.png

clean:
	rm -rf $(FLOW_WORK)
