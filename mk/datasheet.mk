# Datasheet figures

ifndef DATASHEET_MK
DATASHEET_MK := 1

.PHONY: timing_plot

TIMING_PLOT := doc/plots/conversion_timing.png

timing_plot: $(TIMING_PLOT)

# one conversion of the sequencer in Icarus, drawn from its VCD in build/timing, about two seconds
$(TIMING_PLOT): tools/timing_plot.py tests/logic/sar_logic_timing_tb.sv rtl/sar_logic.sv | venv
	@echo "timing_plot: rtl/sar_logic.sv in Icarus into $@"
	$(VENV)/bin/python tools/timing_plot.py --build build/timing --out $@

endif
