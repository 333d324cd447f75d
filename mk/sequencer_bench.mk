# Sequencer bench and reset test

SEQUENCER_BENCH_INPUTS := rtl/sequencer.sv tb/sequencer_tb.sv tb/sequencer_reset_tb.sv tb/run_sequencer.sh
SEQUENCER_BENCH_FOLDER := build/sequencer_bench

.PHONY: sequencer-bench

# Compile and run both benches when they or the RTL change
$(SEQUENCER_BENCH_FOLDER)/figures.txt: $(SEQUENCER_BENCH_INPUTS)
	@mkdir -p $(@D)
	tb/run_sequencer.sh $(@D) > $@.partial
	@mv $@.partial $@

# Run both benches again and print the failures
sequencer-bench:
	tb/run_sequencer.sh $(SEQUENCER_BENCH_FOLDER)
