# Benches at the crossings of process, supply and temperature

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSING_NAMES := ss_1v71_0c ss_1v71_70c ff_1v71_0c ff_1v71_70c sf_1v71_0c sf_1v71_70c fs_1v71_0c fs_1v71_70c ss_rc_low ff_rc_high
CROSSING_BENCHES := linearity offset
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),build/crossings/$(bench).$(crossing).txt))
CROSSING_INPUTS := build/sequencer.vvp $(CROSSINGS_CONFIG) $(wildcard benches/*.sp benches/lib/*.spice cells/*.spice cells/wires/*.spice python/dulco/*.py)

.PHONY: crossings

# Print the figures of every run, then fail if any run failed
crossings: $(CROSSING_RUNS)
	@failed=0; for run in $^; do echo "== $$run"; grep -E ' = |failed|^row |^exit status' $$run || true; \
	    grep -q '^exit status 0$$' $$run || failed=$$((failed + 1)); done; \
	    echo "$$failed of $(words $^) crossing runs failed"; test $$failed -eq 0

# Run one bench at one crossing in its own folder, so runs can go side by side (make -j3 crossings).
# Each results file keeps the exit status, so a failed run is recorded and the other runs go on.
# The offset bench runs without mismatch there, which leaves the systematic offset. The settling bench,
# at 20 CPU minutes a run, is left out of the crossings.
build/crossings/%.txt: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 --out build/crossings/$* -j 1 > $@.partial 2>&1; \
	    echo "exit status $$?" >> $@.partial
	@mv $@.partial $@
