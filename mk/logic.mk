# LOGIC
# dhape_ctrl around scripted parts and around the real-number model, in Icarus
.PHONY: logic

logic: all
	signoff sim signoff/dhape.toml logic
