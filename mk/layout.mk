# Layouts: the integrator core and the comparator input filter

ifndef LAYOUT_MK
LAYOUT_MK := 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := integrator cmpfilter

.PHONY: layout layout_png

# draw each cell in Magic, then add the resistor layers that Magic leaves out
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/blocks.tcl tools/gds_fixup.py
	@mkdir -p build/gds build/layout/$*
	@echo "layout: drawing $* in Magic (log in build/layout/$*/magic.log)"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*/magic.log 2>&1
	@grep -q '^layout: finished' build/layout/$*/magic.log || { grep -i error build/layout/$*/magic.log; echo "layout: Magic stopped early" >&2; exit 1; }
	@grep '^layout:' build/layout/$*/magic.log
	$(KLAYOUT_PYTHON) tools/gds_fixup.py build/layout/$*/$*.gds $@

# a small picture of the core for the documents
layout_png: doc/plots/integrator_layout.png

doc/plots/integrator_layout.png: build/gds/integrator.gds tools/layout_png.py
	@mkdir -p doc/plots
	$(KLAYOUT_PYTHON) tools/layout_png.py $< integrator $@

endif
