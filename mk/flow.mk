# Sequencer through the stock OpenROAD flow

FLOW_INPUTS := rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/corner_slack.tcl flow/run_flow.sh
FLOW_FOLDER := build/flow

.PHONY: flow

# Run the flow on two cores when its inputs change
$(FLOW_FOLDER)/figures.txt: $(FLOW_INPUTS)
	@mkdir -p $(@D)
	NUM_CORES=2 flow/run_flow.sh $(FLOW_FOLDER) > $@.partial
	@mv $@.partial $@

# Print the figures from the reports of the last run
flow: $(FLOW_FOLDER)/figures.txt
	@PYTHONPATH=python $(PYTHON) -m dulco.flow $(FLOW_FOLDER)
