# Trim logic: Icarus image for d_cosim and the self-checking testbench

IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: rtl logic-tb

rtl: $(RTL_BUILD)/sutmix_trim.vvp

# ivlng loads this image into libvvp, with ivlng.vpi from ngspice's lib folder.
$(RTL_BUILD)/sutmix_trim.vvp: rtl/sutmix_trim_cosim.sv rtl/sutmix_trim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sutmix_trim_cosim -o $@ $^

$(RTL_BUILD)/tb_sutmix_trim.vvp: rtl/tb_sutmix_trim.sv rtl/sutmix_trim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_sutmix_trim -o $@ $^

logic-tb: $(RTL_BUILD)/tb_sutmix_trim.vvp
	$(VVP) -n $<
