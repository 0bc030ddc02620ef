ROOT := ../..
BUILD := $(ROOT)/build/cosim
RTL := $(ROOT)/rtl
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: all reset

all: $(BUILD)/lane_logic.vvp

# LANE LOGIC FOR D_COSIM
$(BUILD)/lane_logic.vvp: $(RTL)/lane_logic.sv $(RTL)/word_2to1.sv $(RTL)/pi_decode.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# WORD_2TO1 RESET TEST
reset: $(BUILD)/word_2to1_reset_tb.vvp
	$(VVP) -n $<

$(BUILD)/word_2to1_reset_tb.vvp: word_2to1_reset_tb.sv $(RTL)/word_2to1.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $^
