# Corner crossings of the block benches

ifndef CROSSINGS_MK
CROSSINGS_MK := 1

CROSSINGS_CONFIG := mk/crossings.toml
CROSSINGS_OUT := build/crossings

# corners of mk/crossings.toml that each bench runs at
CROSSINGS := ss_hot ff_cold ff_hot_low tt_avdd_high tt_dvdd_high ff_hot_avdd_high ff_hot_dvdd_high \
	ss_cold_fast_passives ff_hot_slow_passives
CROSSINGS_SW_BOOT := $(CROSSINGS) ss_cold_dvdd_high
CROSSINGS_HOT := ss_hot ff_hot_low ff_hot_avdd_high ff_hot_dvdd_high ff_hot_slow_passives
CROSSINGS_PD := ff_hot_low ff_hot_avdd_high ff_hot_dvdd_high ff_hot_slow_passives

CROSSINGS_RUNS := $(CROSSINGS:%=ota_loop:%) $(CROSSINGS:%=bias_start:%) $(CROSSINGS_SW_BOOT:%=sw_boot:%) \
	$(CROSSINGS_HOT:%=noise:%) $(CROSSINGS_PD:%=adc_pd:%)

# start the longest benches first
CROSSINGS_ORDER := $(filter adc_pd:%,$(CROSSINGS_RUNS)) $(filter ota_loop:%,$(CROSSINGS_RUNS)) \
	$(filter noise:%,$(CROSSINGS_RUNS)) $(filter sw_boot:%,$(CROSSINGS_RUNS)) $(filter bias_start:%,$(CROSSINGS_RUNS))
CROSSINGS_FILES := $(foreach run,$(CROSSINGS_ORDER),$(CROSSINGS_OUT)/$(subst :,_,$(run)).txt)

.PHONY: crossings crossings_runs

# run every crossing, then summarize, failed runs included
# The runs go through a second make with -k, so one failed run stops none of the others.
crossings:
	@mkdir -p $(CROSSINGS_OUT)
	@echo "crossings: $(words $(CROSSINGS_RUNS)) runs, in $(CROSSINGS_OUT)"
	@status=0; \
	$(MAKE) --no-print-directory -k crossings_runs || status=1; \
	python3 tools/crossings.py --folder $(CROSSINGS_OUT) --config $(CROSSINGS_CONFIG) $(CROSSINGS_RUNS) \
		> $(CROSSINGS_OUT)/summary.txt || status=1; \
	cat $(CROSSINGS_OUT)/summary.txt; exit $$status

crossings_runs: $(CROSSINGS_FILES)

# simulate one bench at one crossing and keep its figure lines
# The old figures go first, so that a failed run leaves none and is run again next time.
# GNU time writes the CPU seconds of signoff and every simulator under it.
define CROSSINGS_SIM
	@rm -f $@ $@.tmp
	@mkdir -p $(CROSSINGS_OUT)
	@echo "crossings: simulating $(1) at $(2)"
	@/usr/bin/time -o $(@:.txt=.cpu) -f '%U %S %e' \
		signoff sim $(CROSSINGS_CONFIG) $(1) --corner $(2) --out $(@:.txt=.run) > $(@:.txt=.log) 2>&1 \
		|| { echo "crossings: $(1) at $(2) failed, see $(@:.txt=.log)"; exit 1; }
	@grep -E '^[a-z][a-z0-9_]* = ' $(@:.txt=.run)/spec/$(1)/$(2)/$(3) > $@.tmp
endef

CROSSINGS_DEPENDS := $(CROSSINGS_CONFIG) $(NETLISTS)

$(CROSSINGS_OUT)/ota_loop_%.txt: benches/ota_loop.sp $(CROSSINGS_DEPENDS)
	$(call CROSSINGS_SIM,ota_loop,$*,run.log)
	@mv $@.tmp $@

$(CROSSINGS_OUT)/bias_start_%.txt: benches/bias_start.sp $(CROSSINGS_DEPENDS)
	$(call CROSSINGS_SIM,bias_start,$*,run.log)
	@mv $@.tmp $@

# add the stress figures of every terminal pair, as mk/sw_boot.mk does
$(CROSSINGS_OUT)/sw_boot_%.txt: benches/sw_boot.sp tools/device_stress.py $(CROSSINGS_DEPENDS)
	$(call CROSSINGS_SIM,sw_boot,$*,run.log)
	@$(call SW_BOOT_STRESS,$(@:.txt=.run)/spec/sw_boot/$*) >> $@.tmp 2>> $(@:.txt=.log)
	@mv $@.tmp $@

$(CROSSINGS_OUT)/noise_%.txt: benches/noise.py tools/noisesum.py $(CROSSINGS_DEPENDS)
	$(call CROSSINGS_SIM,noise,$*,command.log)
	@mv $@.tmp $@

$(CROSSINGS_OUT)/adc_pd_%.txt: benches/adc_pd.py benches/adc_harness.inc tools/adcbench.py tools/adcmeas.py \
		build/rtl/sar_logic.vvp $(CROSSINGS_DEPENDS)
	$(call CROSSINGS_SIM,adc_pd,$*,command.log)
	@mv $@.tmp $@

endif
