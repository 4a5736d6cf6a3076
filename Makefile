# UbTailSizer: one flow, one target per view. `make` = size, netlist, simulate at typical, datasheet.
# `make test` = what CI runs. Generated files live under build/ (ignored).
SHELL    := /bin/bash
BUILD    := build
CELLS    := comparator_st comparator_dt comparator_dtc
CORNERS  := tt ff ss fnsp snfp
TCLSH    := tclsh

.PHONY: all setup spec devtables size predict netlist sim-typical datasheet status test test-tcl bench-sizer clean help
.DEFAULT_GOAL := all

all: setup spec size netlist
	@$(MAKE) --no-print-directory -k sim-typical; $(MAKE) --no-print-directory datasheet
	@$(MAKE) --no-print-directory status
	@echo "make: not built yet: CACE datasheets, corner/MC sweeps in CI (issue 4), layout (issue 5), flash ADC."


help:
	@echo "make            set up, size, netlist, simulate at typical, print the datasheet"
	@echo "make test       the test suite that CI runs"
	@echo "make status     fill the README status table from build/status/"

setup:
	@bash scripts/setup.sh

# The specification table: print it, with the statement's figure beside each limit.
spec: setup | $(BUILD)/status
	@$(TCLSH) scripts/print_spec.tcl
	@for c in $(CELLS); do $(TCLSH) scripts/print_spec.tcl --count > $(BUILD)/status/$$c.spec; done

$(BUILD)/status:
	@mkdir -p $@

# Device lookup tables for the sizer: one ngspice run per corner (models loaded once per corner).
DEVTABLES := $(CORNERS:%=$(BUILD)/devtables/%.tcl)
devtables: $(DEVTABLES)
$(BUILD)/devtables/%.tcl: bench/char_devices.sp scripts/characterize.sh
	@mkdir -p $(@D)
	@bash scripts/characterize.sh $* $@

status:
	@$(TCLSH) scripts/status.tcl

# The sizer: choose sizes for the three topologies and write them into the schematics.
size: setup devtables
	@$(TCLSH) sizer/sizer.tcl size --topology all

predict: setup devtables
	@$(TCLSH) sizer/sizer.tcl predict --topology all

# Netlists of the cells for simulation (scripts/netlist.sh).
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
netlist: $(NETLISTS)
$(BUILD)/netlist/%.spice: xschem/%.sch scripts/netlist.sh | $(BUILD)/status
	@bash scripts/netlist.sh $* $(BUILD)/netlist sim >/dev/null
	@echo "netlisted, $$(grep -c '^XM' $@) devices" > $(BUILD)/status/$*.sch

# The typical-corner benches (tt, 27 C; mismatch MC at tt_mm, 40 fixed seeds): one ngspice process
# per bench and cell, run in parallel with make -j.
DELAY_LIMIT = $(shell $(TCLSH) scripts/spec_env.tcl | sed -n 's/^SPEC_DELAY=//p')
TYP_RUNS := $(foreach c,$(CELLS),$(foreach b,delay cm energy kickback noise offset_mc,$(BUILD)/sim/$(c)/$(b)/typ.stamp))
sim-typical: $(TYP_RUNS)
$(BUILD)/sim/%/delay/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_delay.sp
	@bash scripts/run_bench.sh delay $* tt 27 SHORT=0 >/dev/null && touch $@
$(BUILD)/sim/%/cm/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_cm.sp
	@bash scripts/run_bench.sh cm $* tt 27 SHORT=0 DELAY_LIMIT=$(DELAY_LIMIT) >/dev/null && touch $@
$(BUILD)/sim/%/energy/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_energy.sp
	@bash scripts/run_bench.sh energy $* tt 27 >/dev/null && touch $@
$(BUILD)/sim/%/kickback/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_kickback.sp
	@bash scripts/run_bench.sh kickback $* tt 27 >/dev/null && touch $@
$(BUILD)/sim/%/noise/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_noise.sp
	@bash scripts/run_bench.sh noise $* tt 27 SHORT=1 >/dev/null && touch $@
$(BUILD)/sim/%/offset_mc/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_offset_mc.sp
	@bash scripts/run_bench.sh offset_mc $* tt_mm 27 SEED0=1 NRUNS=40 >/dev/null && touch $@

# The datasheet at typical: every figure against the table, the statement's figure beside it.
datasheet: | $(BUILD)/status
	@mkdir -p $(BUILD)/results
	@{ for c in ST DT DTC; do echo "expect $$c tt 27 schematic"; echo "expect $$c tt_mm 27 schematic"; done; \
	   cat $(BUILD)/sim/*/*/tt_27/results.txt $(BUILD)/sim/*/offset_mc/tt_mm_27/results.txt 2>/dev/null; \
	   for c in ST DT DTC; do $(TCLSH) sizer/sizer.tcl predict --topology $$c --corner tt --temp 27 --vcm 1.65 | \
	     sed -n "s/^predict \([A-Z]*\) tt 27 .* area=\(.*\)$$/\1 tt 27 schematic area \2 source=sizer-estimate/p"; done; \
	 } > $(BUILD)/results/typical.txt
	@$(TCLSH) scripts/check_spec.tcl $(BUILD)/results/typical.txt | tee $(BUILD)/results/typical.check; \
	  for c in st dt dtc; do C=$$(echo $$c | tr a-z A-Z); \
	    n=$$(grep -c "^$$C  .* PASS" $(BUILD)/results/typical.check || true); \
	    f=$$(grep -c "^$$C  .* FAIL" $(BUILD)/results/typical.check || true); \
	    echo "tt/27 schematic: $$n PASS, $$f FAIL" > $(BUILD)/status/comparator_$$c.sim; done

# Speed of the sizer against ngspice: sizing all three topologies at every corner, temperature and
# CM (tclsh time) beside ngspice's time for one design point (one transient of tb_delay).
bench-sizer: setup devtables netlist
	@s=$$(date +%s.%N); $(TCLSH) sizer/sizer.tcl size --topology all --dry-run >/dev/null; e=$$(date +%s.%N); \
	  echo "sizer: all three topologies sized at 5 corners x 3 temperatures x 3 CMs in $$(awk "BEGIN{print $$e - $$s}") s (tclsh)"
	@s=$$(date +%s.%N); bash scripts/run_bench.sh delay comparator_dtc tt 27 SHORT=1 >/dev/null; e=$$(date +%s.%N); \
	  echo "ngspice: one tb_delay design point (6 transients incl. model load) in $$(awk "BEGIN{print $$e - $$s}") s"

# ---- tests -------------------------------------------------------------------------------------
TCL_SUITES := $(wildcard tests/*.test)

test: setup devtables
	@mkdir -p $(BUILD); rm -f $(BUILD)/test-results.txt
	@$(MAKE) --no-print-directory -k test-tcl; rc=$$?; \
	  bash scripts/test_summary.sh $(BUILD)/test-results.txt; exit $$rc

test-tcl:
	@echo "== tcltest suites"
	@$(TCLSH) tests/run_suites.tcl $(BUILD)/test-results.txt $(TCL_SUITES)

clean:
	rm -rf $(BUILD)
