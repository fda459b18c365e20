# Stock OpenROAD flow of the sequencer

ifndef FLOW_MK
FLOW_MK := 1

.PHONY: flow

# place, route and time the sequencer at the slow and fast corners, about two minutes on two cores
flow:
	@echo "flow: rtl/sar_logic.sv through ORFS into build/flow"
	env -u SIGNOFF_DIR python3 benches/flow.py

endif
