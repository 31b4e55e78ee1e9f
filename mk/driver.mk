# SST DRIVER
.PHONY: driver-dc driver-tran

driver-dc: cells kit
	signoff sim signoff/dhape.toml driver_dc --corner $(CORNER)

driver-tran: cells kit
	signoff sim signoff/dhape.toml driver_tran --corner $(CORNER)
