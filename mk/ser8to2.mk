# CLOCK BUFFER AND 8:2 SERIALISER
.PHONY: ser8to2

ser8to2: cells kit
	signoff sim signoff/dhape.toml ser8to2 --corner $(CORNER) $(foreach at,$(AT),--at $(at))
