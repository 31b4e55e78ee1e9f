# PHASE EMPHASIS BENCH
# pe-single adds the three single-weight codes beside the zero and trained runs, for the design notes.
.PHONY: pe pe-single

pe: cells kit
	signoff sim signoff/dhape.toml pe --corner tt $(foreach at,$(AT),--at $(at))

pe-single: cells kit
	signoff sim signoff/dhape.toml pe --corner tt --at single_weights=1 $(foreach at,$(AT),--at $(at))
