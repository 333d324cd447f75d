# Readout core layout

MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout: build/layout/readout_core.gds

# Draw the core from the kit's device generators. Magic keeps going after a script error, so the
# old GDS goes first and the new one must exist.
build/layout/readout_core.gds: layout/readout_core.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/readout_core.tcl < /dev/null
	test -s $@

# Redraw the committed picture of the layout
layout-picture: doc/readout_core_layout.png

doc/readout_core_layout.png: build/layout/readout_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
