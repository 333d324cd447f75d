# Sequencer build for co-simulation

SEQUENCER_SOURCES := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: sequencer

sequencer: build/sequencer.vvp

# Compile the wrapper for d_cosim
build/sequencer.vvp: $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)
