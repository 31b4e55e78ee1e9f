# CHANNEL
CHANNEL_RUN := build/run/channel
CHANNEL_DECKS := ac pulse cost
CHANNEL_THREADS := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
CHANNEL_MAX_ERROR_PCT ?= 2
CHANNEL_MAX_TIME_ERROR_PS ?= 1

.PHONY: channel channel-netlist plots-channel

channel/channel.sp channel/cost.sp &: channel/make_channel.py
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py

channel-netlist:
	$(CHANNEL_THREADS) $(PYTHON) channel/make_channel.py

channel: channel/channel.sp channel/cost.sp
	@mkdir -p $(CHANNEL_RUN)
	$(PYTHON) tools/corner.py $(CORNER) $(CHANNEL_RUN) > /dev/null
	rm -f $(addprefix $(CHANNEL_RUN)/,channel_dc.txt channel_ac.txt channel_pulse.txt $(CHANNEL_DECKS:=.log))
	for deck in $(CHANNEL_DECKS); do \
		(cd $(CHANNEL_RUN) && ngspice -b $(CURDIR)/channel/$$deck.sp > $$deck.log 2>&1) || exit 1; \
	done
	cd $(CHANNEL_RUN) && $(CHANNEL_THREADS) PYTHONPATH=$(CURDIR) $(PYTHON) -m dhape.channel \
		--dc channel_dc.txt --ac channel_ac.txt --pulse channel_pulse.txt \
		--log ac.log --log pulse.log --cost-log cost.log --max-error-pct $(CHANNEL_MAX_ERROR_PCT) \
		--max-time-error-ps $(CHANNEL_MAX_TIME_ERROR_PS)

plots-channel: doc/plots/channel_loss.png

doc/plots/channel_loss.png: channel/plot_loss.py $(CHANNEL_RUN)/channel_ac.txt
	@mkdir -p $(@D)
	$(CHANNEL_THREADS) PYTHONPATH=$(CURDIR) $(PYTHON) channel/plot_loss.py \
		$(CHANNEL_RUN)/channel_dc.txt $(CHANNEL_RUN)/channel_ac.txt $@

$(CHANNEL_RUN)/channel_ac.txt:
	$(MAKE) channel
