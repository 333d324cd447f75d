# Dulco column readout

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_FOLDER := build/signoff/dulco.sim.column/spec/column/tt

.PHONY: all run test pytest signoff clean

all: build/sequencer.vvp

include mk/sequencer.mk

# Run the whole column at typical in both modes
run: all
	$(SIGNOFF) sim signoff/dulco.toml column --corner tt
	@cat $(RUN_FOLDER)/ramp.txt

# Test the measurement code, then sign off every configuration
test: all pytest signoff

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -v tests

signoff: all
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config; done

clean:
	rm -rf build
