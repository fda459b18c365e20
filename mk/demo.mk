# Whole-ADC demonstration

ifndef DEMO_MK
DEMO_MK := 1

DEMO_OUT ?= build/demo
DEMO_LOG := $(DEMO_OUT)/spec/demo/tt/command.log

.PHONY: demo

# convert a few DC inputs at tt and print each code while the transient runs
# signoff keeps the bench's output in its log until the end, so the log is followed instead,
# and the last run's folder goes first so that its log is not shown again.
demo: all
	@rm -rf $(DEMO_OUT) && mkdir -p $(DEMO_OUT)
	@echo "demo: simulating the whole ADC with the extracted core at tt on two cores, 8 to 18 minutes"
	@signoff sim mk/benches.toml demo --corner tt -j 2 --out $(DEMO_OUT) > $(DEMO_OUT).txt 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid $(DEMO_LOG) 2> /dev/null; \
	wait $$pid; status=$$?; \
	cat $(DEMO_OUT).txt; exit $$status

endif
