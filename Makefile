# boxwood-sar build

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
VENV := $(CURDIR)/.venv

# run the benches and tests with the project's own Python packages
export PATH := $(VENV)/bin:$(PATH)

# the layout scripts and their tests use KLayout's module, from the machine or the venv
PYTHON_EXE ?= $(VENV)/bin/python
export PYTHON_EXE

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test signoff clean venv benches

all: netlists rtl venv layout benches

# Python packages of the benches and tests
venv: $(VENV)/.installed

$(VENV)/.installed:
	@echo "installing the Python environment in $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout
	touch $@

# netlist each leaf cell on its own
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym) tools/netlist_cell.sh
	@mkdir -p build/xschem
	sh tools/netlist_cell.sh $* $(XSCHEMRC) $@

clean:
	rm -rf build

# logic for d_cosim
rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# loop deck of the drawn core alone
benches: build/benches/ota_loop_core.sp

build/benches/ota_loop_core.sp: benches/ota_loop.sp tools/core_deck.py
	@mkdir -p build/benches
	$(PYTHON) tools/core_deck.py $< $@

# project tests
test: all
	$(VENV)/bin/python -m pytest -q tests

# sign-off of both configurations, then the open items
# The adc configuration's planted faults rerun the model bench on two of the machine's cores
# and leave the rest idle, so the integrator's sign-off starts once the adc run has begun its
# faults (its folder build/signoff/adc/faults appears) or has ended.
signoff: all
	@mkdir -p build/logs
	@rm -rf build/signoff/adc/faults
	@echo "signoff: running signoff/adc.toml, and signoff/integrator.toml beside its faults, logs in build/logs"
	signoff run signoff/adc.toml > build/logs/adc.txt 2>&1 & adc=$$!; \
	while kill -0 $$adc 2> /dev/null && [ ! -d build/signoff/adc/faults ]; do sleep 10; done; \
	signoff run signoff/integrator.toml > build/logs/integrator.txt 2>&1; integrator=$$?; \
	wait $$adc; adc=$$?; \
	cat build/logs/integrator.txt build/logs/adc.txt; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	test $$adc -eq 0 && test $$integrator -eq 0

check: test layout_rules signoff

-include mk/*.mk

# whole-ADC linearity with the sequencer's outputs delayed by the routed block's shortest and
# longest clock-to-output times, outside CI
logic_delay: all
	@mkdir -p build/logic_delay
	env -u SIGNOFF_DIR python3 benches/flow.py | tee build/logic_delay/flow.txt
	short=$$(sed -n 's/^tcq_min_ns = //p' build/logic_delay/flow.txt); \
	long=$$(sed -n 's/^tcq_max_ns = //p' build/logic_delay/flow.txt); \
	test -n "$$short" && test -n "$$long" || { echo "logic_delay: the flow printed no clock-to-output times"; exit 1; }; \
	ADC_LOGIC_DELAY=$${short}n signoff sim signoff/adc.toml adc_dc --corner tt --out build/logic_delay/short && \
	ADC_LOGIC_DELAY=$${long}n signoff sim signoff/adc.toml adc_dc --corner tt --out build/logic_delay/long
