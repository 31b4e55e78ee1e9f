# SST DRIVER
.PHONY: driver-dc driver-tran rl

driver-dc: cells kit
	signoff sim signoff/dhape.toml driver_dc --corner $(CORNER)

driver-tran: cells kit
	signoff sim signoff/dhape.toml driver_tran --corner $(CORNER)

rl: cells kit
	signoff sim signoff/dhape.toml rl --corner $(CORNER)
