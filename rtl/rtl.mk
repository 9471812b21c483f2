# Icarus image of igl_ctrl for ngspice's d_cosim (simulation="ivlng")
COSIM_DIR   ?= build/cosim
COSIM_IMAGE := $(COSIM_DIR)/igl_ctrl.vvp

.PHONY: cosim
cosim: $(COSIM_IMAGE)

# The RTL carries no timescale, and the ivlng shim needs one finer than Icarus's default of 1 s.
$(COSIM_IMAGE): rtl/igl_ctrl.sv
	mkdir -p $(COSIM_DIR)
	echo '`timescale 1ns / 1ps' > $(COSIM_DIR)/timescale.v
	iverilog -g2012 -s igl_ctrl -o $@ $(COSIM_DIR)/timescale.v rtl/igl_ctrl.sv
