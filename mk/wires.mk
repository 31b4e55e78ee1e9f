# WIRE LOADS DOUBLED
# Every row bench at its own corners, rl and zcal at tt, ss and ff, with cwire doubled, one after
# another; each run's log is kept in build/wires, failures too. The table compares them with the logs
# of a whole sign-off run, or with logs of the same benches at nominal wire load put in NOMINAL_DIR by
# hand (NOMINAL_RUN names them).
.PHONY: wires wires-table wires-nominal plots-wires
WIRES_RUNS ?= lane:tt lane:ss lane:ff pe:tt pw:ss rl:tt rl:ss rl:ff zcal:tt zcal:ss zcal:ff
WIRES_DIR ?= build/wires
NOMINAL_SPEC ?= build/signoff/dhape/spec
NOMINAL_DIR ?= build/nominal
NOMINAL_RUN ?= signoff run signoff/dhape.toml

wires: all
	@mkdir -p $(WIRES_DIR)
	@for run in $(WIRES_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "$$bench at $$corner, cwire=0.30e-15"; \
	  rm -f $(WIRES_DIR)/$${bench}_$${corner}.log; \
	  signoff sim signoff/dhape.toml $$bench --corner $$corner --at cwire=0.30e-15 \
	    > $(WIRES_DIR)/$${bench}_$${corner}.out 2>&1; \
	  tail -n 3 $(WIRES_DIR)/$${bench}_$${corner}.out; \
	  for log in build/signoff/dhape.sim.$$bench/spec/$$bench/$${corner}_cwire*/command.log; do \
	    if [ -f $$log ]; then cp $$log $(WIRES_DIR)/$${bench}_$${corner}.log; fi; \
	  done; \
	done

# The nominal logs of a whole sign-off run, copied into NOMINAL_DIR beside any put there by hand
wires-nominal:
	@mkdir -p $(NOMINAL_DIR)
	@for log in $(NOMINAL_SPEC)/*/tt/command.log $(NOMINAL_SPEC)/*/ss/command.log $(NOMINAL_SPEC)/*/ff/command.log; do \
	  if [ -f $$log ]; then corner=$$(basename $$(dirname $$log)); bench=$$(basename $$(dirname $$(dirname $$log))); \
	    cp $$log $(NOMINAL_DIR)/$${bench}_$${corner}.log; fi; \
	done

wires-table: wires-nominal
	$(PYTHON) tools/wires_table.py $(NOMINAL_DIR) $(WIRES_DIR) doc/wire_loads.md --nominal-run "$(NOMINAL_RUN)"

# Each margin against its limit at both wire loads, for the rows with a figure at both
plots-wires: wires-nominal
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_wires.py $(NOMINAL_DIR) $(WIRES_DIR) $(PLOTS)/wires_margins.png --nominal-run "$(NOMINAL_RUN)"
