# IMPEDANCE CALIBRATION
# zcal runs the bench as sign-off does, with the co-simulated loop on the offset seed and every seed on the
# model. zcal-all runs the co-simulated loop on all nine seeds (about 1,700 CPU s each at tt), and zcal-div8 runs
# it with the logic's own divide-by-eight comparator clock, about four times the transient.
# zcal-block runs the short bench of the zcal block alone, whose row holds at tt.
.PHONY: zcal zcal-all zcal-div8 zcal-block

zcal: cells kit
	signoff sim signoff/dhape.toml zcal --corner $(CORNER)

zcal-all: cells kit
	signoff sim signoff/dhape.toml zcal --corner $(CORNER) --at loop_seeds=9

zcal-div8: cells kit
	signoff sim signoff/dhape.toml zcal --corner $(CORNER) --at cmp_div=8

zcal-block: cells kit
	signoff sim signoff/dhape.toml zcal_block --corner $(CORNER)
