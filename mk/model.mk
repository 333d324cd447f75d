# Long records from the column model

MODEL_CONFIG ?= signoff/dulco.toml
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RECORDS := $(foreach corner,$(MODEL_CORNERS),build/model/records.$(corner).txt)
MODEL_INPUTS := $(wildcard benches/model/* benches/lib/*.spice cells/*.spice cells/wires/*.spice) build/layout/readout_core.gds \
    python/dulco/model.py python/dulco/model_bench.py python/dulco/model_records.py

.PHONY: model-records

# Print every record, then fail if any corner failed
model-records: $(MODEL_RECORDS)
	@failed=0; for record in $^; do echo "== $$record"; cat $$record; \
	    grep -q '^exit status 0$$' $$record || failed=$$((failed + 1)); done; \
	    echo "$$failed of $(words $^) corners failed"; test $$failed -eq 0

# Build the model at one corner with its bench, then write the long records beside its run.
# Each results file keeps the exit status, so a failed corner is recorded and the others go on.
build/model/records.%.txt: $(MODEL_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner $* --out build/model/$* -j 1 > build/model/bench.$*.txt 2>&1; \
	    status=$$?; cat build/model/bench.$*.txt > $@.partial; \
	    if [ $$status -eq 0 ]; then PYTHONPATH=python $(PYTHON) -m dulco.model_records \
	        build/model/$*/spec/model/$*/parameters.json build/model/$* >> $@.partial 2>&1; status=$$?; fi; \
	    echo "exit status $$status" >> $@.partial
	@mv $@.partial $@
