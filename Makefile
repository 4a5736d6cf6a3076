# UbTailSizer: one flow, one target per view. `make` = size, netlist, simulate at typical, datasheet.
# `make test` = what CI runs. Generated files live under build/ (ignored).
SHELL    := /bin/bash
BUILD    := build
CELLS    := comparator_st comparator_dt comparator_dtc
CORNERS  := tt ff ss fnsp snfp
TCLSH    := tclsh

.PHONY: all setup spec devtables size predict netlist sim datasheet status test test-tcl bench-sizer clean help
.DEFAULT_GOAL := all

all: setup spec
	@$(MAKE) --no-print-directory status
	@echo "make: built so far: the specification table and its checker (see README status)."
	@$(if $(wildcard sizer/sizer.tcl),,echo "make: not built yet: sizing tool (issue 3), schematics and benches (issue 4), layout (issue 5).")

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
