# IMPEDANCE CALIBRATION
# zcal-div8 runs the bench with the logic's own divide-by-eight comparator clock, about four times the
# transient of the signed-off bench.
.PHONY: zcal zcal-div8

zcal: cells kit
	signoff sim signoff/dhape.toml zcal_loop --corner $(CORNER)

zcal-div8: cells kit
	signoff sim signoff/dhape.toml zcal_loop --corner $(CORNER) --at cmp_div=8
