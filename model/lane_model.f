model/model_file.sv
model/clkbuf.sv
model/ser8to2.sv
model/ser2to1_pe.sv
model/sst_driver.sv
model/zcal.sv
model/channel.sv
model/rx.sv
model/bc_tx.sv
model/lane_model.sv
rtl/ser16to8.sv
