# Design review runs, outside CI

ifndef REVIEW_MK
REVIEW_MK := 1

REVIEW_CONFIG ?= mk/benches.toml
REVIEW_OUT ?= build/review

.PHONY: r3 r10 r11

# record what was simulated, then the figure lines of each run folder
# Every run is recorded, a failed one too, and the target then exits with signoff's status.
define REVIEW_RECORD
{ echo "# $(2)"; \
  echo "# commit $$(git log -1 --format=%h)"; \
  md5sum netlist/adc_analog.spice build/xschem/*.spice $(wildcard build/gds/*.gds) | sed 's/^/# /'; \
  cat $(REVIEW_OUT)/$(1).run.txt; \
  for run in $(REVIEW_OUT)/$(1).run/spec/*/*/; do \
    echo "# $$(basename $$run)"; \
    grep -E '^[a-z][a-z0-9_]* = ' $$run/command.log || echo "# no figures"; \
  done; } > $(REVIEW_OUT)/$(1).txt
endef

# codes half an LSB either side of zero in mismatch samples 1 and 2 at tt, after one conversion left out
# signoff sim runs two samples or more, so the first two of adc_offset's ten are taken.
R3 := signoff sim $(REVIEW_CONFIG) review_zero --corner tt --samples 2 -j 2 --out $(REVIEW_OUT)/r3.run

r3: all
	@mkdir -p $(REVIEW_OUT)
	@echo "r3: two mismatch samples at tt side by side, about 10 minutes"
	@$(R3) > $(REVIEW_OUT)/r3.run.txt 2>&1; status=$$?; \
	$(call REVIEW_RECORD,r3,$(R3)); cat $(REVIEW_OUT)/r3.txt; exit $$status

# input at which bit 2 flips at ss_cold, in five bisection steps from 260 mV plus or minus 2 LSB
R10 := signoff sim $(REVIEW_CONFIG) review_threshold --corner ss_cold -j 1 --out $(REVIEW_OUT)/r10.run

r10: all
	@mkdir -p $(REVIEW_OUT)
	@echo "r10: five or six whole-ADC runs at ss_cold one after another, about 15 minutes"
	@$(R10) > $(REVIEW_OUT)/r10.run.txt 2>&1; status=$$?; \
	$(call REVIEW_RECORD,r10,$(R10)); cat $(REVIEW_OUT)/r10.txt; exit $$status

# settled fraction of the bit-2 to bit-9 steps and the comparator input at each strobe, at ss_cold
R11 := signoff sim $(REVIEW_CONFIG) review_settling --corner ss_cold -j 1 --out $(REVIEW_OUT)/r11.run

r11: all
	@mkdir -p $(REVIEW_OUT)
	@echo "r11: one whole-ADC conversion at ss_cold, about 4 minutes"
	@$(R11) > $(REVIEW_OUT)/r11.run.txt 2>&1; status=$$?; \
	$(call REVIEW_RECORD,r11,$(R11)); cat $(REVIEW_OUT)/r11.txt; exit $$status

endif
