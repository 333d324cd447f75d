# Datasheet plots

DATASHEET_RUN ?= build/signoff

.PHONY: datasheet-plots

# Draw the plots in doc/ from a whole sign-off run, which may lie in a clean clone:
# make datasheet-plots DATASHEET_RUN=../clone/build/signoff
datasheet-plots:
	PYTHONPATH=python $(PYTHON) doc/plot_datasheet.py $(DATASHEET_RUN)
