# CLOCK BUFFER AND 8:2 SERIALISER
.PHONY: ser8to2

ser8to2: cells kit
	signoff sim signoff/dhape.toml ser8to2 --corner $(CORNER) $(foreach at,$(AT),--at $(at))

# IDLE AND WAKE
# Outside CI: the clock buffer with lane_en dropped and raised on the word clock.
.PHONY: clkbuf-idle

clkbuf-idle: cells kit
	signoff sim signoff/dhape.toml clkbuf_idle --corner $(CORNER) $(foreach at,$(AT),--at $(at))
