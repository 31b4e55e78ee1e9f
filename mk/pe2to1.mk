# 2:1 stage with phase emphasis
.PHONY: pe2to1 pe2to1-quick

pe2to1: cells kit
	@mkdir -p build/run/pe2to1_$(CORNER)
	$(PYTHON) bench/pe2to1.py $(CORNER) | tee build/run/pe2to1_$(CORNER)/figures.txt

pe2to1-quick: cells kit
	@mkdir -p build/run/pe2to1_$(CORNER)
	$(PYTHON) bench/pe2to1.py $(CORNER) --quick
