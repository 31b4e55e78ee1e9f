# SST DRIVER
.PHONY: driver-dc driver-tran
DRIVER_CODE ?=

driver-dc: cells kit
	$(PYTHON) bench/driver_dc.py $(CORNER)

driver-tran: cells kit
	$(PYTHON) bench/driver_tran.py $(CORNER) $(DRIVER_CODE)
