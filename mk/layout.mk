# Layout of the DTC comparator (issue 5): generate, DRC, LVS, extraction, layout check, faults.
# Included from the Makefile (uses BUILD, TCLSH). The committed view is mag/: every sign-off
# (drc, lvs, pex, check-layout, layout-faults) reads it as committed. The generator writes a fresh
# copy from the committed schematic into $(BUILD)/layout/gen, which `layout-same` holds against
# mag/ (they must be byte-identical) and which `make layout` copies into mag/ (the only target
# that writes a committed view). The kit's device cells both use are generated into
# $(BUILD)/layout/dev (never committed).
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
LAY_NET   = $(BUILD)/layout/comparator_dtc.spice
LAY_DEV   = $(BUILD)/layout/dev
LAY_GEN   = $(BUILD)/layout/gen
LAY_STAMP = $(BUILD)/layout/.generated
# the committed view: a change to any of its files reruns the sign-off
LAY_MAG   = $(wildcard mag/*.mag)

.PHONY: layout layout-same drc lvs lvs-damage pex check-layout layout-faults wiring

# sizes come from the schematic only: its LVS netlist is the generator's input
$(LAY_NET): xschem/comparator_dtc.sch scripts/netlist.sh
	@bash scripts/netlist.sh comparator_dtc $(BUILD)/layout lvs >/dev/null

# the generator's copy and the device cells (the sign-off needs the device cells, not the copy)
$(LAY_STAMP): $(LAY_NET) scripts/gen_layout.tcl | $(BUILD)/status
	@bash scripts/check_kit.sh layout
	@rm -rf $(LAY_DEV) $(LAY_GEN)
	@NETLIST=$(LAY_NET) MAGDIR=$(LAY_GEN) DEVDIR=$(LAY_DEV) $(MAGIC) scripts/gen_layout.tcl > $(BUILD)/layout/gen.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/gen.log; exit 1; }
	@grep -q '^LAYOUT' $(BUILD)/layout/gen.log || { grep gen_layout $(BUILD)/layout/gen.log; exit 1; }
	@grep '^LAYOUT' $(BUILD)/layout/gen.log
	@touch $@

# write the generator's copy into the committed view (after a change of sizes or of the generator)
layout: $(LAY_STAMP)
	@rm -f mag/*.mag; cp $(LAY_GEN)/*.mag mag/
	@echo "layout: mag/ rewritten from $(LAY_GEN) ($$(ls mag/*.mag | wc -l) cells); commit it"

# the committed view is what the generator writes from the committed schematic, file for file
layout-same: $(LAY_STAMP)
	@bash scripts/layout_same.sh mag $(LAY_GEN)

drc: $(LAY_STAMP) $(LAY_MAG)
	@mkdir -p $(BUILD)/drc
	@bash scripts/drc.sh mag $(LAY_DEV) $(BUILD)/drc > $(BUILD)/drc/summary.txt 2>&1 || true
	@cat $(BUILD)/drc/summary.txt
	@echo "$$(sed -n 's/^DRC magic //p' $(BUILD)/drc/summary.txt) errors (magic), $$(sed -n 's/^DRC klayout //p' $(BUILD)/drc/summary.txt) (klayout)" \
	  > $(BUILD)/status/comparator_dtc.drc
	@grep -q '^DRC magic 0$$' $(BUILD)/drc/summary.txt && grep -q '^DRC klayout 0$$' $(BUILD)/drc/summary.txt

lvs: $(LAY_STAMP) $(LAY_MAG)
	@mkdir -p $(BUILD)/lvs
	@bash scripts/lvs.sh mag $(LAY_DEV) $(BUILD)/lvs $(LAY_NET) | tee $(BUILD)/lvs/summary.txt
	@if grep -q '^LVS match uniquely' $(BUILD)/lvs/summary.txt; then echo "match uniquely" ; else echo "FAIL"; fi \
	  > $(BUILD)/status/comparator_dtc.lvs
	@grep -q '^LVS match uniquely' $(BUILD)/lvs/summary.txt

# copies of the schematic's LVS netlist damaged one way each (a device's W or L just past or inside
# the kit's tolerance, ports swapped on the .subckt line), each compared with the committed layout
LVS_DAMAGE := $(wildcard tests/cases/lvs_damage/*.txt tests/fixtures/lvs_damage/*.txt)
lvs-damage: $(LAY_STAMP) $(LAY_MAG) $(LAY_NET)
	@bash scripts/lvs_damage.sh mag $(LAY_DEV) $(BUILD)/lvs_damage $(LAY_NET) $(LVS_DAMAGE)

# C and R+C netlists (PEX_C, set in the Makefile, is what CI's pex points run on)
pex: $(PEX_C)
$(PEX_C): $(LAY_STAMP) $(LAY_MAG) scripts/pex.sh scripts/pex_names.tcl scripts/pex_rmerge.tcl scripts/pex_caps.tcl
	@mkdir -p $(BUILD)/pex
	@bash scripts/pex.sh mag $(LAY_DEV) $(BUILD)/pex | tee $(BUILD)/pex/summary.txt; rc=$${PIPESTATUS[0]}; \
	  sed -n 's/^PEX layout: .*area \([0-9]*\) um2/\1 um2/p' $(BUILD)/pex/summary.txt > $(BUILD)/status/comparator_dtc.lay; \
	  if [ $$rc = 0 ]; then echo "extracted C, RC; figures: docs/layout.md" > $(BUILD)/status/comparator_dtc.pex; \
	  else echo "FAIL" > $(BUILD)/status/comparator_dtc.pex; rm -f $@; exit 1; fi

# the area rows' second measures (the Makefile's second-ci): KLayout's box of the GDS that Magic writes
# from mag/ (the extracted DTC's area; beside the schematic's estimate, the drawn layout), and each
# schematic's estimate recomputed from its netlisted devices
$(BUILD)/second/area.txt: $(LAY_STAMP) $(LAY_MAG) $(NETLISTS) scripts/area_gds.sh scripts/gds_bbox.py scripts/area_netlist.tcl
	@mkdir -p $(@D); { bash scripts/area_gds.sh mag $(LAY_DEV) $(BUILD)/area | tee $(@D)/gds.txt; \
	  for c in $(CELLS); do t=$${c#comparator_}; $(TCLSH) scripts/area_netlist.tcl $(BUILD)/netlist/$$c.spice $${t^^}; done; \
	  sed 's/ pex area \(\S*\) method=gds/ schematic area \1 method=layout/' $(@D)/gds.txt; } > $@.tmp; rc=$$?; mv $@.tmp $@; exit $$rc

check-layout: $(LAY_STAMP) $(LAY_MAG)
	@bash scripts/check_kit.sh check-layout
	@mkdir -p $(BUILD)/layout/check
	@cd $(BUILD)/layout/check && MAGDIR=$(CURDIR)/mag DEVDIR=$(CURDIR)/$(LAY_DEV) OUT=$(CURDIR)/$(BUILD)/layout/check \
	  $(MAGIC) $(CURDIR)/scripts/check_layout.tcl 2>&1 | grep '^CHECK' | tee $(CURDIR)/$(BUILD)/layout/check/summary.txt; rc=$${PIPESTATUS[0]}; \
	  grep -q '^CHECK PASS isolated wells' $(CURDIR)/$(BUILD)/layout/check/summary.txt || { echo "check-layout: cannot run: the check stopped before its last part"; exit 1; }; exit $$rc

layout-faults: $(LAY_STAMP) $(LAY_MAG)
	@bash scripts/layout_faults.sh mag $(LAY_DEV) $(BUILD)/layout_faults

# The sizer's wiring file (committed, small): per-role wiring capacitance of this layout's C
# extraction, for `tclsh sizer/sizer.tcl ... --wiring sizer/wiring_dtc.txt`.
wiring: pex
	@$(TCLSH) scripts/wiring_from_pex.tcl $(BUILD)/pex/caps_c.txt sizer/wiring_dtc.txt
	@cat sizer/wiring_dtc.txt
