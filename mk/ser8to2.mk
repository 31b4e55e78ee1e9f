# CLOCK BUFFER AND 8:2 SERIALISER
SER8TO2_RUN = build/run/ser8to2_$(CORNER)
SER8TO2_LOG = $(SER8TO2_RUN)/ser8to2.log

.PHONY: ser8to2
ser8to2: cells kit
	@$(PYTHON) tools/corner.py $(CORNER) $(SER8TO2_RUN) > /dev/null
	@cd $(SER8TO2_RUN) && ngspice -b $(CURDIR)/bench/clkbuf_ser8to2.sp > ser8to2.log 2>&1; \
		echo "ngspice exit $$?" >> ser8to2.log
	@grep -E '^[a-z0-9_]+ = ' $(SER8TO2_LOG)
	@if grep -qiE 'ended early|aborted|timestep too small' $(SER8TO2_LOG) \
		|| ! grep -qx 'ngspice exit 0' $(SER8TO2_LOG); then \
		echo "ser8to2: simulation failed at $(CORNER), see $(SER8TO2_LOG)"; exit 1; fi
	@grep -qx 'bits_checked = 88' $(SER8TO2_LOG) && grep -qx 'bit_errors = 0' $(SER8TO2_LOG) \
		&& grep -qx 'window_misses = 0' $(SER8TO2_LOG) \
		|| { grep -E '^(wrong bit|window miss|glitch|input window miss)' $(SER8TO2_LOG); \
		echo "ser8to2: check failed at $(CORNER)"; exit 1; }
