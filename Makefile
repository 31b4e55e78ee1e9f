# Dhape build and benches
PYTHON ?= python3
CORNER ?= tt
PLOTS ?= doc/plots
CELLS := $(patsubst cells/%.sch,build/cells/%.sp,$(wildcard cells/*.sch))
KIT_CELLS := build/kit/BUFx2_ASAP7_75t_R.sp

.PHONY: all cells kit test signoff clean
all: cells kit

cells: $(CELLS)

build/cells/%.sp: cells/%.sch cells/%.sym tools/netlist_cell.py cells/xschemrc cells/asap7_nfet.sym cells/asap7_pfet.sym
	@mkdir -p $(@D)
	$(PYTHON) tools/netlist_cell.py $< $@

kit: $(KIT_CELLS)

build/kit/%.sp: tools/kit_cell.py
	@mkdir -p $(@D)
	$(PYTHON) tools/kit_cell.py $* $@

# BLOCKS AND BENCHES
-include mk/*.mk

clean:
	rm -rf build

# RTL
RTL_LANE := rtl/prbs7_gen.sv rtl/ser16to8.sv rtl/lane_source.sv
build/rtl/lane_source.vvp: $(RTL_LANE)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_LANE)
all: build/rtl/lane_source.vvp

# LANE
# The lane row with doubled wire loads makes signoff sim start a second lane, so the target pins the
# wire load to the corner's own unless AT names another (AT=cwire=0.30e-15).
.PHONY: lane model
LANE_AT ?= cwire=0.15e-15

lane: all
	signoff sim signoff/dhape.toml lane --corner $(CORNER) $(foreach at,$(or $(AT),$(LANE_AT)),--at $(at))

model: all
	signoff sim signoff/dhape.toml model --corner $(CORNER) $(foreach at,$(or $(AT),$(LANE_AT)),--at $(at))

# TESTS AND SIGN-OFF
# The open items, the CPU table and the plots follow sign-off even when it fails, so the log keeps them.
test: all
	$(PYTHON) -m pytest -q -n auto
	$(MAKE) channel
	status=0; \
	signoff run signoff/dhape.toml || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	$(PYTHON) tools/bench_cpu.py build/signoff/dhape/spec || status=1; \
	$(MAKE) plots PLOTS=build/plots FLOW_RUN=build/signoff/dhape/spec/flow/tt || status=1; \
	exit $$status

signoff: all
	signoff run signoff/dhape.toml

# LINK BUDGET
.PHONY: link-budget
link-budget:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) model/link_budget.py

# PLOTS
# By hand they go to doc/plots, in CI to build/plots. The eye and the training trace come from the
# lane's sign-off run at tt, the routed logic from the flow's.
.PHONY: plots
LANE_TT_RUN ?= build/signoff/dhape/spec/lane/tt

plots: plots-channel plots-flow $(PLOTS)/eye_tt.png $(PLOTS)/training_tt.png

$(PLOTS)/eye_tt.png: bench/plot_lane_eye.py dhape/eyeplot.py $(LANE_TT_RUN)/lane.txt
	@mkdir -p $(@D)
	$(PYTHON) bench/plot_lane_eye.py $(LANE_TT_RUN) $@ --corner tt

$(PLOTS)/training_tt.png: bench/plot_training.py dhape/trainplot.py $(LANE_TT_RUN)/lane.txt
	@mkdir -p $(@D)
	$(PYTHON) bench/plot_training.py $(LANE_TT_RUN)/model_part $@ --corner tt

$(LANE_TT_RUN)/lane.txt:
	@echo "no lane run at tt in $(LANE_TT_RUN): run signoff run signoff/dhape.toml first"; exit 1
