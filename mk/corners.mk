# Whole column and noise at the outer corners

CORNER_NAMES := ss_cold ff_hot
CORNER_BENCHES := column noise
CORNER_RUNS := $(foreach bench,$(CORNER_BENCHES),$(foreach corner,$(CORNER_NAMES),build/corners/$(bench).$(corner).txt))

.PHONY: corners

# Print the figures of every run, failures too
corners: $(CORNER_RUNS)
	@for run in $^; do echo "== $$run"; grep -E ' = |failed|^row ' $$run || true; done

# Run each bench at one corner in its own folder, so runs can go side by side (make -j2 corners)
build/corners/%.txt: build/sequencer.vvp
	@mkdir -p $(@D)
	$(SIGNOFF) sim signoff/dulco.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out build/corners/$* -j 1 > $@ 2>&1 || { cat $@; exit 1; }
