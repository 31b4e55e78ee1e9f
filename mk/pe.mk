# PHASE EMPHASIS BENCH
.PHONY: pe

pe: cells kit
	signoff sim signoff/dhape.toml pe --corner tt $(foreach at,$(AT),--at $(at))
