# BACK-CHANNEL SEARCH
# SEARCH on the model at tt on one of our channels, beside training at the link budget's code, and a
# transistor lane at the codes that SEARCH finds, outside CI. A bench is told its channel by the
# channel's nominal loss at 8 GHz, since a sign-off parameter is a number.
.PHONY: search lane-search
CHANNEL ?= ours
CHANNEL_DB_short := 8
CHANNEL_DB_ours := 14
CHANNEL_DB_long := 18
CHANNEL_DB = $(or $(CHANNEL_DB_$(CHANNEL)),$(error CHANNEL is short, ours or long, not $(CHANNEL)))

search: all
	signoff sim signoff/dhape.toml search --corner tt --at channel_db=$(CHANNEL_DB)

lane-search: all
	signoff sim signoff/dhape.toml lane --corner tt --at channel_db=$(CHANNEL_DB) --at search=1 $(foreach at,$(LANE_AT),--at $(at))
