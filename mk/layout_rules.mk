# Latch-up and wide-metal spacing check

ifndef LAYOUT_RULES_MK
LAYOUT_RULES_MK := 1

PYTHON_EXE ?= python3
LAYOUT_RULES_GDS ?= build/gds/integrator.gds
LAYOUT_RULES_TOP ?= integrator
LAYOUT_RULES_OUT ?= build/layout_rules

.PHONY: layout_rules

# check LU.b and the wide-metal spacing on the drawn integrator
# The GDS comes from the layout target, so a missing layout stops here.
layout_rules: $(LAYOUT_RULES_GDS) tools/layout_rules.py
	@mkdir -p $(LAYOUT_RULES_OUT)
	@echo "layout_rules: checking $(LAYOUT_RULES_GDS)"
	$(PYTHON_EXE) tools/layout_rules.py $(LAYOUT_RULES_GDS) --top $(LAYOUT_RULES_TOP) > $(LAYOUT_RULES_OUT)/result.txt; \
	status=$$?; cat $(LAYOUT_RULES_OUT)/result.txt; exit $$status

endif
