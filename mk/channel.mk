# CHANNEL
CHANNEL_THREADS := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
CHANNEL_TT_RUN := build/signoff/dhape.sim.channel/spec/channel/tt

.PHONY: channel channel-netlist plots-channel

channel/channel.sp channel/cost.sp &: channel/make_channel.py
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py

channel-netlist:
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py

channel: channel/channel.sp channel/cost.sp
	signoff sim signoff/dhape.toml channel --corner $(CORNER)

# LOSS PLOT
# The channel is the same at every corner, so the plot reads the tt run of its bench.
plots-channel: $(PLOTS)/channel_loss.png

$(PLOTS)/channel_loss.png: channel/plot_loss.py $(CHANNEL_TT_RUN)/channel_ac.txt
	@mkdir -p $(@D)
	$(CHANNEL_THREADS) PYTHONPATH=$(CURDIR) $(PYTHON) channel/plot_loss.py \
		$(CHANNEL_TT_RUN)/channel_dc.txt $(CHANNEL_TT_RUN)/channel_ac.txt $@

$(CHANNEL_TT_RUN)/channel_ac.txt: channel/channel.sp channel/ac.sp channel/pulse.sp channel/cost.sp bench/channel.py dhape/channel.py
	$(MAKE) channel CORNER=tt
