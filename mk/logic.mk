# Sequencer bench and reset test

ifndef LOGIC_MK
LOGIC_MK := 1

.PHONY: logic

# run both Icarus testbenches on rtl/sar_logic.sv and print their figures
logic:
	$(PYTHON) benches/logic.py

endif
