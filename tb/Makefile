IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTHON   ?= python3
BUILD    := ../build/tb
FLAGS    := -g2012 -Wall -Wno-timescale

RTL     := $(sort $(wildcard ../rtl/*.sv))
MODELS  := dco_model.sv divider_model.sv tdc_model.sv
BENCHES := tb_tdc_decode tb_loop_filter tb_reset tb_loop tb_sequence

.PHONY: build test synth clean

build: $(BENCHES:%=$(BUILD)/%.vvp)

# Each bench compiles with every RTL file and the behavioural models,
# bench first so that the models and the RTL take its timescale.
$(BUILD)/%.vvp: %.sv $(RTL) $(MODELS) | $(BUILD)
	$(IVERILOG) $(FLAGS) -s $* -o $@ $< $(MODELS) $(RTL)

$(BUILD):
	mkdir -p $@

test: build
	$(PYTHON) run.py

# Warnings carry a source position ahead of the word, so the whole line is
# searched. ABC's note on the combinational network is not a warning about
# the design.
synth: | $(BUILD)
	$(YOSYS) -p 'read_slang $(RTL); synth -top pll_ctrl; stat' > $(BUILD)/synth.log 2>&1
	! grep -i -E '(warning|error):' $(BUILD)/synth.log | grep -v 'ABC: Warning: The network is combinational'

clean:
	rm -rf $(BUILD)
