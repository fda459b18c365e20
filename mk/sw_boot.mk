# Bootstrapped switch bench

ifndef SW_BOOT_MK
SW_BOOT_MK := 1

SW_BOOT_CONFIG ?= signoff/adc.toml
SW_BOOT_CORNERS := tt ss_cold ff_hot

# DVDD of the crossing runs, where it sits at the other end of its range from AVDD
SW_BOOT_CROSS_ff_hot := 1.08
SW_BOOT_CROSS_ss_cold := 1.32

.PHONY: sw_boot sw_boot_cross

# run the bench at every corner
sw_boot: $(SW_BOOT_CORNERS:%=build/sw_boot/%.txt)

# run the supply crossings
sw_boot_cross: build/sw_boot/cross_ff_hot.txt build/sw_boot/cross_ss_cold.txt

# stress figures of every terminal pair, with EN's pairs apart since EN swings to DVDD
SW_BOOT_STRESS = python3 tools/device_stress.py $(1) --instance xdut --apart EN

# keep only the figure lines of each run, then add the stress figures
build/sw_boot/%.txt: build/xschem/sw_boot.spice benches/sw_boot.sp tools/device_stress.py $(wildcard $(SW_BOOT_CONFIG))
	@mkdir -p build/sw_boot
	@echo "sw_boot: simulating at $*"
	signoff sim $(SW_BOOT_CONFIG) sw_boot --corner $* --out build/sw_boot/$*.run
	grep -E '^[a-z][a-z0-9_]* = ' build/sw_boot/$*.run/spec/sw_boot/$*/run.log > $@.tmp
	$(call SW_BOOT_STRESS,build/sw_boot/$*.run/spec/sw_boot/$*) >> $@.tmp
	mv $@.tmp $@
	@echo "sw_boot: $* figures in $@"

build/sw_boot/cross_%.txt: build/xschem/sw_boot.spice benches/sw_boot.sp tools/device_stress.py $(wildcard $(SW_BOOT_CONFIG))
	@mkdir -p build/sw_boot
	@echo "sw_boot: simulating at $* with DVDD = $(SW_BOOT_CROSS_$*) V"
	signoff sim $(SW_BOOT_CONFIG) sw_boot --corner $* --at dvdd=$(SW_BOOT_CROSS_$*) --out build/sw_boot/cross_$*.run
	grep -E '^[a-z][a-z0-9_]* = ' build/sw_boot/cross_$*.run/spec/sw_boot/$*_dvdd_$(SW_BOOT_CROSS_$*)/run.log > $@.tmp
	$(call SW_BOOT_STRESS,build/sw_boot/cross_$*.run/spec/sw_boot/$*_dvdd_$(SW_BOOT_CROSS_$*)) >> $@.tmp
	mv $@.tmp $@
	@echo "sw_boot: $* crossing figures in $@"

endif
