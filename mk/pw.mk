# WEIGHT STEPS OVER MISMATCH SEEDS
.PHONY: pw

pw: cells kit
	signoff sim signoff/dhape.toml pw --corner $(CORNER) $(foreach at,$(AT),--at $(at))
