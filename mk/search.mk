# BACK-CHANNEL SEARCH
# SEARCH on the model at tt on one of our channels, beside training at the link budget's code, and a
# transistor lane at the codes that SEARCH finds, outside CI.
.PHONY: search lane-search
CHANNEL ?= ours

search: all
	signoff sim signoff/dhape.toml search --corner tt --at channel=$(CHANNEL)

lane-search: all
	signoff sim signoff/dhape.toml lane --corner tt --at channel=$(CHANNEL) --at search=1 $(foreach at,$(LANE_AT),--at $(at))
