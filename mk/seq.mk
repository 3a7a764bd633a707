# ---------------------------------------------------------------------------
# seq.mk    Sequencer co-simulation image and testbenches
# ---------------------------------------------------------------------------
# Run from the project root: make -f mk/seq.mk seq-test

IVERILOG   ?= iverilog
YOSYS      ?= yosys
VVP        ?= vvp
SEQ_BUILD  := build/seq
SEQ_RTL    := rtl/filtamp_seq.sv
SEQ_TB     := tests/seq/filtamp_seq_tb.sv
MODEL_TB   := tests/seq/filtamp_model_tb.sv
MODEL_RNM  := model/filtamp_analog_model.sv
MODEL_PAR  ?= tests/cases/model/typ.params

.PHONY: seq-vvp seq-test seq-read

# ---------------------------------------------------------------------------
# Image loaded by d_cosim in the seq_cosim harness
# ---------------------------------------------------------------------------
seq-vvp: $(SEQ_BUILD)/filtamp_seq.vvp

$(SEQ_BUILD)/filtamp_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -s filtamp_seq -o $@ $(SEQ_RTL)

# ---------------------------------------------------------------------------
# Self-checking testbenches
# ---------------------------------------------------------------------------
# The race model testbench runs first, then the one around the real-number
# model of the analog top.
$(SEQ_BUILD)/filtamp_seq_tb.vvp: $(SEQ_RTL) $(SEQ_TB)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -s filtamp_seq_tb -o $@ $(SEQ_RTL) $(SEQ_TB)

$(SEQ_BUILD)/filtamp_model_tb.vvp: $(SEQ_RTL) $(MODEL_RNM) $(MODEL_TB)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -s filtamp_model_tb -o $@ $(SEQ_RTL) $(MODEL_RNM) $(MODEL_TB)

seq-test: $(SEQ_BUILD)/filtamp_seq_tb.vvp $(SEQ_BUILD)/filtamp_model_tb.vvp $(MODEL_PAR)
	$(VVP) -n $(SEQ_BUILD)/filtamp_seq_tb.vvp
	$(VVP) -n $(SEQ_BUILD)/filtamp_model_tb.vvp +params=$(MODEL_PAR)

# ---------------------------------------------------------------------------
# Both Yosys front ends
# ---------------------------------------------------------------------------
# The stock flow reads RTL with read_verilog -sv unless told otherwise, so the
# sequencer must pass that reader as well as read_slang.
seq-read: $(SEQ_RTL)
	$(YOSYS) -q -p "read_verilog -defer -sv $(SEQ_RTL); hierarchy -top filtamp_seq; synth -top filtamp_seq"
	$(YOSYS) -q -p "read_slang $(SEQ_RTL); hierarchy -top filtamp_seq; synth -top filtamp_seq"
