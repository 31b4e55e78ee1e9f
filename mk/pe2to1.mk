# 2:1 STAGE WITH PHASE EMPHASIS
.PHONY: pe2to1 pe2to1-quick

pe2to1: cells kit
	signoff sim signoff/dhape.toml pe2to1 --corner $(CORNER) $(foreach at,$(AT),--at $(at))

pe2to1-quick: cells kit
	signoff sim signoff/dhape.toml pe2to1_quick --corner $(CORNER) $(foreach at,$(AT),--at $(at))
