# Dulco column readout

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_FOLDER := build/signoff/dulco.sim.column/spec/column/tt

.PHONY: all setup run test pytest signoff clean

all: build/sequencer.vvp build/layout/readout_core.gds build/sequencer_bench/figures.txt build/flow/figures.txt

include mk/sequencer.mk
include mk/layout.mk
include mk/corners.mk
include mk/crossings.mk
include mk/model.mk
include mk/datasheet.mk
include mk/sequencer_bench.mk
include mk/flow.mk

# Install what the benches and tests use
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	@for tool in ngspice iverilog vvp $(MAGIC) openroad yosys klayout $(SIGNOFF); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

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
