# CHANNEL
CHANNEL_THREADS := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
CHANNEL_TT_RUN := build/signoff/dhape.sim.channel/spec/channel/tt
CHANNEL_OTHERS := short long
CHANNEL_FILES := channel/channel.sp channel/cost.sp \
	$(foreach name,$(CHANNEL_OTHERS),channel/channel_$(name).sp channel/cost_$(name).sp channel/ac_$(name).sp channel/pulse_$(name).sp)

.PHONY: channel channel-netlist plots-channel

channel/channel.sp channel/cost.sp &: channel/make_channel.py
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py

# The short and long channels copy our ac and pulse decks, so they follow those too.
define CHANNEL_OTHER
channel/channel_$(1).sp channel/cost_$(1).sp channel/ac_$(1).sp channel/pulse_$(1).sp &: channel/make_channel.py channel/ac.sp channel/pulse.sp
	$$(CHANNEL_THREADS) $$(PYTHON) channel/make_channel.py --channel $(1)
endef
$(foreach name,$(CHANNEL_OTHERS),$(eval $(call CHANNEL_OTHER,$(name))))

channel-netlist:
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py --channel short
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py --channel long

channel: $(CHANNEL_FILES)
	signoff sim signoff/dhape.toml channel --corner $(CORNER)

# LOSS PLOT
# The channels are the same at every corner, so the plot reads the tt run of their bench.
plots-channel: $(PLOTS)/channel_loss.png

$(PLOTS)/channel_loss.png: channel/plot_loss.py $(CHANNEL_TT_RUN)/channel_ac.txt
	@mkdir -p $(@D)
	$(CHANNEL_THREADS) PYTHONPATH=$(CURDIR) $(PYTHON) channel/plot_loss.py $@ \
		--line short $(CHANNEL_TT_RUN)/channel_short_dc.txt $(CHANNEL_TT_RUN)/channel_short_ac.txt \
		--line ours $(CHANNEL_TT_RUN)/channel_dc.txt $(CHANNEL_TT_RUN)/channel_ac.txt \
		--line long $(CHANNEL_TT_RUN)/channel_long_dc.txt $(CHANNEL_TT_RUN)/channel_long_ac.txt

$(CHANNEL_TT_RUN)/channel_ac.txt: $(CHANNEL_FILES) channel/ac.sp channel/pulse.sp bench/channel.py dhape/channel.py
	$(MAKE) channel CORNER=tt
