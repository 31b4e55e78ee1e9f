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
# on our channel unless CHANNEL names short or long
.PHONY: link-budget
link-budget:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) model/link_budget.py --channel $(CHANNEL)

# PLOTS
# By hand they go to doc/plots, in CI to build/plots. The eyes and the training trace come from the
# lane's sign-off runs, the bathtub from the model bench's run at tt, the routed logic from the flow's.
# LANE_RUN_DIR names the lane's run folder with % for the corner, and LANE_RUN the command that made
# it, for the titles; LANE_RUN_DIR_tt and the like set one corner's folder alone.
.PHONY: plots datasheet-plots
EYE_CORNERS := tt ss ff
# each corner's supply, as sign-off sets it
VDD_tt := 0.7
VDD_ss := 0.665
VDD_ff := 0.735
LANE_RUN_DIR ?= build/signoff/dhape/spec/lane/%
LANE_RUN ?= signoff run signoff/dhape.toml
$(foreach corner,$(EYE_CORNERS),$(eval LANE_RUN_DIR_$(corner) ?= $(subst %,$(corner),$(LANE_RUN_DIR))))
MODEL_TT_RUN ?= build/signoff/dhape/spec/model/tt
MODEL_RUN ?= signoff run signoff/dhape.toml

plots: plots-channel plots-flow $(foreach corner,$(EYE_CORNERS),$(PLOTS)/eye_$(corner).png) \
	$(PLOTS)/training_tt.png $(PLOTS)/bathtub_tt.png

# The doubled wire loads are not run in CI, so their plot is made apart.
datasheet-plots: plots plots-wires

define EYE_PLOT
$$(PLOTS)/eye_$(1).png: bench/plot_lane_eye.py bench/lane.py dhape/eyeplot.py $$(LANE_RUN_DIR_$(1))/lane.txt
	@mkdir -p $$(@D)
	$$(PYTHON) bench/plot_lane_eye.py $$(LANE_RUN_DIR_$(1)) $$@ --corner $(1) --vdd $$(VDD_$(1)) \
		--run "$$(subst %,$(1),$$(LANE_RUN))"

$$(LANE_RUN_DIR_$(1))/lane.txt:
	@echo "no lane run at $(1) in $$(LANE_RUN_DIR_$(1)): run signoff run signoff/dhape.toml first"; exit 1
endef
$(foreach corner,$(EYE_CORNERS),$(eval $(call EYE_PLOT,$(corner))))

$(PLOTS)/training_tt.png: bench/plot_training.py dhape/trainplot.py $(LANE_RUN_DIR_tt)/lane.txt
	@mkdir -p $(@D)
	$(PYTHON) bench/plot_training.py $(LANE_RUN_DIR_tt)/model_part $@ --corner tt

# The bathtub prints the jitter and the noise at which the model's best phase reaches 1e-12.
$(PLOTS)/bathtub_tt.png: bench/plot_model_bathtub.py dhape/bathtubplot.py dhape/model_eye.py model/link_budget.py \
		$(MODEL_TT_RUN)/model_part/model.log
	@mkdir -p $(@D)
	$(PYTHON) bench/plot_model_bathtub.py $(MODEL_TT_RUN) $@ --corner tt --run "$(MODEL_RUN)"

$(MODEL_TT_RUN)/model_part/model.log:
	@echo "no model run at tt in $(MODEL_TT_RUN): run signoff run signoff/dhape.toml first"; exit 1
