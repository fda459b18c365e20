# Integrator core layout

ifndef LAYOUT_MK
LAYOUT_MK := 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout_png

# draw the core in Magic, then add the resistor layers that Magic leaves out
layout: build/gds/integrator.gds

build/gds/integrator.gds: layout/integrator.tcl tools/gds_fixup.py
	@mkdir -p build/gds build/layout
	@echo "layout: drawing the integrator core in Magic (log in build/layout/magic.log)"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^layout: finished' build/layout/magic.log || { grep -i error build/layout/magic.log; echo "layout: Magic stopped early" >&2; exit 1; }
	@grep '^layout:' build/layout/magic.log
	$(KLAYOUT_PYTHON) tools/gds_fixup.py build/layout/integrator.gds $@

# a small picture of the core for the documents
layout_png: doc/plots/integrator_layout.png

doc/plots/integrator_layout.png: build/gds/integrator.gds tools/layout_png.py
	@mkdir -p doc/plots
	$(KLAYOUT_PYTHON) tools/layout_png.py $< integrator $@

endif
