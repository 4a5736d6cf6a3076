# UbTailSizer: one flow, one target per view. `make` = size, netlist, simulate at typical, datasheet.
# `make test` = what CI runs. Generated files live under build/ (ignored).
SHELL    := /bin/bash
BUILD    := build
CELLS    := comparator_st comparator_dt comparator_dtc
CORNERS  := tt ff ss fnsp snfp
TCLSH    := tclsh
# the DTC's C-extracted netlist (mk/layout.mk makes it; CI's pex points run on it)
PEX_C    := $(BUILD)/pex/comparator_dtc_pex_c.spice
# the one list of figures not yet met (scripts/check_spec.tcl --unmet)
UNMET    := spec/unmet.txt
JOBS     ?= $(shell nproc)
# ngspice's idle OpenMP worker spins unless told to wait passively (scripts/run_bench.sh)
export OMP_WAIT_POLICY := passive

.PHONY: band-report check-band-report status-readme check-status docs check-docs second-ci check-unmet dtc-study all setup spec devtables size predict netlist sim-typical datasheet status test test-tcl bench-sizer clean help sim-ci check-ci check-held band-ci band-full full mc-full sim-faults test-layout
.DEFAULT_GOAL := all

all: setup spec size netlist
	@$(MAKE) --no-print-directory -k sim-typical; $(MAKE) --no-print-directory datasheet
	@$(MAKE) --no-print-directory status
	@echo "make: open: $$(grep -cv '^[[:space:]]*\(#\|$$\|notbuilt[[:space:]]\|band[[:space:]]\|fault[[:space:]]\|second[[:space:]]\)' $(UNMET)) figures not yet met, $$(grep -c '^[[:space:]]*band[[:space:]]' $(UNMET)) sizer points outside their band, $$(grep -c '^[[:space:]]*fault[[:space:]]' $(UNMET)) planted-fault rows not caught, $$(grep -c '^[[:space:]]*second[[:space:]]' $(UNMET)) reported figures their second measure does not bear out and $$(grep -c '^[[:space:]]*notbuilt[[:space:]]' $(UNMET)) parts of the statement not built ($(UNMET); CI prints them before its last line)."


help:
	@echo "make            set up, size, netlist, simulate at typical, print the datasheet"
	@echo "make test       the test suite that CI runs"
	@echo "make status     print the status table from build/status/ (make status-readme writes it into the README)"
	@echo "make docs       rewrite the figures the documents mark (docs/layout.md) from the build"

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

# The README's status: printed from this build (make's last step; writes nothing); written into the
# README only on purpose, after a build that holds every view (make test); held by CI against its
# own whole build (check-status, part of make test), so the committed status is what CI measured.
status:
	@$(TCLSH) scripts/status.tcl
status-readme: spec
	@$(TCLSH) scripts/status.tcl --write
check-status: spec check-ci test-layout
	@$(TCLSH) scripts/status.tcl --check > $(BUILD)/status.check 2>&1; rc=$$?; cat $(BUILD)/status.check; \
	  echo "status $$([ $$rc = 0 ] && echo '1 0' || echo '0 1')" >> $(BUILD)/test-results.txt; exit $$rc

# The sizer: choose sizes for the three topologies and write them into the schematics; a cell with a
# target wiring file (sizer/wiring_<topology>_target.txt: the DTC's) for that wiring, the same file
# its simulation netlist carries (scripts/netlist.sh) and scripts/compare_predict.tcl predicts with.
# A topology the sizer cannot size with its margin (exit 3) keeps the sizes in its schematic, which
# the benches then judge; any other sizer error stops make.
size: setup devtables
	@for t in ST DT DTC; do w=sizer/wiring_$$(tr A-Z a-z <<< $$t)_target.txt; \
	  $(TCLSH) sizer/sizer.tcl size --topology $$t $$([ -f $$w ] && echo --wiring $$w); rc=$$?; \
	  if [ $$rc = 3 ]; then echo "make size: $$t keeps the sizes in its schematic (the sizer cannot hold every row with its margin)"; \
	  elif [ $$rc != 0 ]; then exit $$rc; fi; done

predict: setup devtables
	@$(TCLSH) sizer/sizer.tcl predict --topology all

# Netlists of the cells for simulation (scripts/netlist.sh).
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
netlist: $(NETLISTS)
$(BUILD)/netlist/%.spice: xschem/%.sch scripts/netlist.sh scripts/check_models.sh scripts/wire_netlist.tcl sizer/wiring.tcl $(wildcard sizer/wiring_*_target.txt) | $(BUILD)/status
	@bash scripts/netlist.sh $* $(BUILD)/netlist sim >/dev/null
	@bash scripts/check_models.sh $@ $* || { rm -f $@; exit 1; }
	@echo "netlisted, $$(grep -c '^XM' $@) devices" > $(BUILD)/status/$*.sch

# The typical-corner benches (tt, 27 C; mismatch MC at tt_mm, 40 fixed seeds): one ngspice process
# per bench and cell, run in parallel with make -j.
DELAY_LIMIT = $(shell $(TCLSH) scripts/spec_env.tcl | sed -n 's/^SPEC_DELAY=//p')
# the statement's Monte Carlo runs in CI (spec/statement.spec), which the typical datasheet runs too
MC_CI = $(shell $(TCLSH) scripts/spec_env.tcl | sed -n 's/^SPEC_MC_CI=//p')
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
	@bash scripts/sim_point.sh short $* noise tt 27 >/dev/null && touch $@
$(BUILD)/sim/%/offset_mc/typ.stamp: $(BUILD)/netlist/%.spice bench/tb_offset_mc.sp
	@bash scripts/run_bench.sh offset_mc $* tt_mm 27 SEED0=1 NRUNS=$(MC_CI) >/dev/null && touch $@

# The datasheet at typical: every figure against the table, the statement's figure beside it.
datasheet: | $(BUILD)/status
	@mkdir -p $(BUILD)/results
	@{ $(expect_lines); \
	   cat $(BUILD)/sim/*/*/tt_27/results.txt $(BUILD)/sim/*/offset_mc/tt_mm_27/results.txt 2>/dev/null; \
	   $(area_lines); } > $(BUILD)/results/typical.txt
	@$(TCLSH) scripts/check_spec.tcl --conditions --mc ci --unmet $(UNMET) --subset $(BUILD)/results/typical.txt 2>&1 | tee $(BUILD)/results/typical.check; \
	  bash scripts/sim_status.sh tt/27 $(BUILD)/results/typical.check $(BUILD)/status

# Speed of the sizer against ngspice: sizing all three topologies at every corner, temperature and
# CM (tclsh time) beside ngspice's time for one design point (one transient of tb_delay).
bench-sizer: setup devtables netlist
	@s=$$(date +%s.%N); $(TCLSH) sizer/sizer.tcl size --topology all --dry-run >/dev/null; e=$$(date +%s.%N); \
	  echo "sizer: all three topologies sized at 5 corners x 3 temperatures x 3 CMs in $$(awk "BEGIN{print $$e - $$s}") s (tclsh)"
	@s=$$(date +%s.%N); bash scripts/run_bench.sh delay comparator_dtc tt 27 SHORT=1 >/dev/null; e=$$(date +%s.%N); \
	  echo "ngspice: one tb_delay design point (6 transients incl. model load) in $$(awk "BEGIN{print $$e - $$s}") s"

# ---- corners, temperatures, Monte Carlo ---------------------------------------------------------
# A simulation point is named by its path: $(BUILD)/pts/MODE/CELL/BENCH/CORNER_TEMP.ok, MODE short
# (CI: the benches' short forms, MC 40 seeds), full (full sweeps, MC 500 seeds) or pex (CI's short
# forms on the C-extracted netlist). One ngspice process per point runs the bench's whole sweep
# (models loaded once). scripts/sim_point.sh.
BENCHES := delay cm energy kickback noise
define run_point
	@mkdir -p $(@D); IFS=/ read -r mode cell bench ct <<< "$(patsubst $(BUILD)/pts/%.ok,%,$@)"; \
	  bash scripts/sim_point.sh $$mode $$cell $$bench $${ct%_*} $${ct##*_} > $(@:.ok=.txt) 2> $(@:.ok=.err) \
	  || { echo "sim: $(patsubst $(BUILD)/pts/%.ok,%,$@) failed:"; cat $(@:.ok=.err); exit 1; }; touch $@
endef
$(BUILD)/pts/%.ok: $(NETLISTS) scripts/sim_point.sh scripts/run_bench.sh
	$(run_point)
# an extracted point waits for its extraction (mk/layout.mk) and is rerun when it changes
$(BUILD)/pts/pex/%.ok: $(PEX_C) scripts/sim_point.sh scripts/run_bench.sh
	$(run_point)

# CI points (docs/ci-corners.md gives the reason for each): every bench at tt/27 and the 40-seed MC
# at tt_mm/27 for the three cells, plus at least two extreme corners for every row (the checker's
# --extremes 2 fails a row held at fewer), chosen where the row binds: delay and the CM range at
# ss/85 and snfp/85 (slow nMOS pair and latch, hot; the extracted DTC's CM range binds at ss/85),
# kickback at fnsp/85 and ff/85 and energy at ff/85 (the full grid's measured worst); noise hot at
# the top of the CM range (cm_high), where each cell measured worst (ST and DTC fnsp/85, DT
# ff/85); the 40-seed MC also at ss_mm/85 and ff_mm/85. The DTC's extracted netlist (C) runs the
# same points (source pex). A point that misses its row stands on spec/unmet.txt; none is dropped.
NOISE_XPT_comparator_st  := noise_cmhi/fnsp_85
NOISE_XPT_comparator_dt  := noise_cmhi/ff_85
NOISE_XPT_comparator_dtc := noise_cmhi/fnsp_85
# At the bottom of the CM range (cm_low, 0.8 V) the nMOS pairs near their threshold: a 1 mV
# decision binds slow n and cold (snfp/0: no decision in any of the three cells), the CM sweep's
# low end slow n and hot (snfp/85). Noise there: snfp/0 (no decision of 1 mV at the read time at
# every slow-n corner; docs/ci-corners.md). Energy and the clock row there: snfp/0 (no decision, the
# double tails' latch conducts through the evaluation: 34-37 pJ). The delay and energy benches run
# cm_low, mid and cm_high at each of their points.
NOISE_LO_XPT := noise_cmlo/snfp_0
# (the noise points, the longest by far, are listed first so that make -j starts them first)
ci_noise_of = $(1)/noise/tt_27 $(1)/$(NOISE_XPT_$(1)) $(1)/$(NOISE_LO_XPT)
ci_rest_of = $(foreach b,delay cm energy kickback,$(1)/$(b)/tt_27) $(1)/offset_mc/tt_mm_27 \
            $(1)/delay/ss_85 $(1)/delay/snfp_85 $(1)/delay/snfp_0 $(1)/cm/ss_85 $(1)/cm/snfp_85 \
            $(1)/kickback/fnsp_85 $(1)/kickback/ff_85 $(1)/energy/ff_85 $(1)/energy/snfp_0 \
            $(1)/offset_mc/ss_mm_85 $(1)/offset_mc/ff_mm_85
CI_PTS := $(addprefix pex/,$(call ci_noise_of,comparator_dtc)) \
          $(foreach c,$(CELLS),$(addprefix short/,$(call ci_noise_of,$(c)))) \
          $(foreach c,$(CELLS),$(addprefix short/,$(call ci_rest_of,$(c)))) $(addprefix pex/,$(call ci_rest_of,comparator_dtc))
CI_OKS := $(CI_PTS:%=$(BUILD)/pts/%.ok)
# make full / mc-full FULL_CELLS=comparator_dtc: one cell's grid (the set is judged on its cells only)
FULL_CELLS ?= $(CELLS)
MC_PTS := $(foreach c,$(FULL_CELLS),$(foreach k,tt_mm ff_mm ss_mm,$(foreach t,0 27 85,full/$(c)/offset_mc/$(k)_$(t))))
FULL_PTS := $(foreach c,$(FULL_CELLS),$(foreach k,$(CORNERS),$(foreach t,0 27 85,$(foreach b,$(BENCHES),full/$(c)/$(b)/$(k)_$(t))))) $(MC_PTS)
FULL_OKS := $(FULL_PTS:%=$(BUILD)/pts/%.ok)
MC_OKS := $(MC_PTS:%=$(BUILD)/pts/%.ok)
TOPO_comparator_st := ST
TOPO_comparator_dt := DT
TOPO_comparator_dtc := DTC
# the topologies of a judged set (every set but make full's holds all three)
SET_TOPOS = ST DT DTC
full: SET_TOPOS = $(foreach c,$(FULL_CELLS),$(TOPO_$(c)))

# the typical points, which must be measured whole (the datasheet and every judged set); CI's set
# also holds the extracted DTC's typical points whole
expect_lines = for c in $(SET_TOPOS); do echo "expect $$c tt 27 schematic"; echo "expect $$c tt_mm 27 schematic"; done
expect_pex_lines = echo "expect DTC tt 27 pex"; echo "expect DTC tt_mm 27 pex"

# the area row at the schematic stage: the sizer's device-area estimate (layout: bounding box)
area_lines = for c in $(SET_TOPOS); do $(TCLSH) sizer/sizer.tcl predict --topology $$c --corner tt --temp 27 --vcm 1.65 | \
	  sed -n "s/^predict \([A-Z]*\) tt 27 .* area=\(.*\)$$/\1 tt 27 schematic area \2 source=sizer-estimate/p"; done
# the extracted DTC's area: the bounding box of the committed layout the extraction read, in m2
area_pex_lines = sed -n 's/^PEX layout: bbox \([0-9.]*\) x \([0-9.]*\) um.*/\1 \2/p' $(BUILD)/pex/summary.txt | \
	  awk '{printf "DTC tt 27 pex area %.6g source=bbox w_um=%s h_um=%s\n", $$1 * $$2 * 1e-12, $$1, $$2}'

# every figure of a set of points against the table and the unmet list (expect lines: a point must
# be fully measured). $(1) the set's name, $(2) its points (MODE/CELL/BENCH/CT), $(3) checker flags,
# $(4) commands that print further records (expect lines, area).
define judge
	@mkdir -p $(BUILD)/results
	@{ $(expect_lines); $(4) \
	   cat $(foreach p,$(2),$(BUILD)/pts/$(p).txt); $(area_lines); } > $(BUILD)/results/$(1).txt
	@$(TCLSH) scripts/check_spec.tcl $(3) --unmet $(UNMET) $(BUILD)/results/$(1).txt > $(BUILD)/results/$(1).check 2>&1; rc=$$?; \
	  cat $(BUILD)/results/$(1).check; \
	  n=$$(sed -n 's/^check_spec: \([0-9]*\) of \([0-9]*\) figures PASS, \([0-9]*\) UNMET (listed), \([0-9]*\) FAIL$$/\1 \4/p' $(BUILD)/results/$(1).check); \
	  echo "spec_$(1) $${n:-0 1}" >> $(BUILD)/test-results.txt; \
	  bash scripts/sim_status.sh $(1) $(BUILD)/results/$(1).check $(BUILD)/status; exit $$rc
endef

sim-ci: $(CI_OKS)
check-ci: sim-ci
	$(call judge,short,$(CI_PTS),--partial --extremes 2 --conditions --mc ci,$(expect_pex_lines); $(area_pex_lines);)
# figures measured outside the set (tests/fixtures/held/: an independent deck or a bench point run by
# hand) that CI's judged set must carry, no better than measured, with a verdict on each
HELD := $(wildcard tests/fixtures/held/*.txt)
check-held: check-ci
	@$(TCLSH) scripts/set_holds.tcl $(BUILD)/results/short.txt $(BUILD)/results/short.check $(HELD) > $(BUILD)/results/held.txt 2>&1; rc=$$?; \
	  cat $(BUILD)/results/held.txt; \
	  echo "held $$(grep -c '^HELD' $(BUILD)/results/held.txt) $$(( $$(grep -c '^NOT HELD' $(BUILD)/results/held.txt) + (rc != 0) ))" >> $(BUILD)/test-results.txt; exit $$rc
# each row of the unmet list must matter: deleting any one of them fails CI's set (a band row: the
# band's set; a fault row: its fault's verdict)
check-unmet: check-ci band-ci sim-faults second-ci
	@BAND=$(BUILD)/band.txt bash scripts/unmet_each_row.sh $(BUILD)/results/short.txt $(UNMET) --partial > $(BUILD)/results/unmet_rows.txt; rc=$$?; \
	  tail -1 $(BUILD)/results/unmet_rows.txt; grep '^FAIL' $(BUILD)/results/unmet_rows.txt; \
	  echo "unmet_rows $$(grep -c '^PASS' $(BUILD)/results/unmet_rows.txt) $$(grep -c '^FAIL' $(BUILD)/results/unmet_rows.txt)" >> $(BUILD)/test-results.txt; exit $$rc
# the full grid (and the 500-seed MC) holds more points than CI's list names: its misses beyond
# CI's points fail here
full: $(FULL_OKS)
	$(call judge,full,$(FULL_PTS),--subset --conditions --mc full,)
mc-full: $(MC_OKS)
	@cat $(foreach p,$(MC_OKS),$(p:.ok=.txt))

# The sizer against ngspice (acceptance 1, docs/sizer-derivation.md#band): predicted delay and
# noise beside the CI points' figures; a point outside the band (delay 15 %, noise 20 %) fails.
# A point outside its band that spec/unmet.txt lists (a band row) is UNMET (listed); any other point
# outside fails, as does a listed point now inside (scripts/band_check.tcl).
band-ci: sim-ci
	@rm -f $(BUILD)/band.txt; for c in $(CELLS); do \
	  $(TCLSH) scripts/compare_predict.tcl $$c tt 27 || true; \
	  for ct in ss_85 snfp_85 snfp_0; do $(TCLSH) scripts/compare_predict.tcl $$c $${ct%_*} $${ct##*_} --delay-only || true; done; \
	  done > $(BUILD)/band.txt 2>&1
	@for p in $(foreach c,$(CELLS),$(c)/$(NOISE_XPT_$(c)) $(c)/$(NOISE_LO_XPT)); do IFS=/ read -r c b ct <<< "$$p"; \
	  $(TCLSH) scripts/compare_predict.tcl $$c $${ct%_*} $${ct##*_} --noise-only --tag $${b#noise_} || true; \
	  done >> $(BUILD)/band.txt 2>&1
	@$(TCLSH) scripts/band_check.tcl $(BUILD)/band.txt --unmet $(UNMET) > $(BUILD)/band.check 2>&1; rc=$$?; cat $(BUILD)/band.check; \
	  n=$$(sed -n 's/^band_check: \([0-9]*\) IN, \([0-9]*\) UNMET (listed), \([0-9]*\) FAIL$$/\1 \3/p' $(BUILD)/band.check); \
	  echo "band $${n:-0 1}" >> $(BUILD)/test-results.txt; exit $$rc

# Second measures (README, "Second measures"; scripts/second_check.tcl): every figure CI reports
# against the same figure measured another way, within a stated band: each CI point's figures by an
# independent deck (scripts/second_point.sh; noise: the bench's own .noise figure), the extracted
# DTC's area by KLayout from the GDS Magic writes (scripts/area_gds.sh), the schematics' area
# estimates recomputed from their netlists (scripts/area_netlist.tcl) and the DTC's set beside its
# drawn layout. The generator's and the status table's area are reported figures too.
SECOND_OKS := $(CI_PTS:%=$(BUILD)/second/%.ok)
SECOND_DECKS := $(wildcard bench/tb_second_*.sp)
$(BUILD)/second/%.ok: $(BUILD)/pts/%.ok scripts/second_point.sh $(SECOND_DECKS)
	@mkdir -p $(@D); IFS=/ read -r mode cell bench ct <<< "$*"; \
	  bash scripts/second_point.sh $$mode $$cell $$bench $${ct%_*} $${ct##*_} $(BUILD)/pts/$*.txt > $(@:.ok=.txt) 2> $(@:.ok=.err) \
	  || { echo "second: $* failed:"; cat $(@:.ok=.err); exit 1; }; touch $@
second-ci: check-ci $(SECOND_OKS) $(BUILD)/second/area.txt
	@{ awk '/^LAYOUT comparator_dtc bbox [0-9.]+ x [0-9.]+ um, area [0-9.]+ um2/ { w = $$4; h = $$6; v = $$(NF - 1) } END { \
	     print "DTC tt 27 pex area " (v == "" ? "NaN" : v "e-12") " reported=generator"; \
	     print "DTC tt 27 pex area " (v == "" ? "NaN" : w * h "e-12") " reported=generator_bbox w_um=" w " h_um=" h }' $(BUILD)/layout/gen.log; \
	   awk '/^[0-9.]+ um2$$/ { v = $$1 } END { print "DTC tt 27 pex area " (v == "" ? "NaN" : v "e-12") " reported=status" }' $(BUILD)/status/comparator_dtc.lay; } > $(BUILD)/second/reported.txt
	@printf '%s\n' --first $(BUILD)/results/short.txt --first $(BUILD)/second/reported.txt $(BUILD)/second/area.txt $(SECOND_OKS:.ok=.txt) > $(BUILD)/second/args.txt
	@mapfile -t a < $(BUILD)/second/args.txt; $(TCLSH) scripts/second_check.tcl --unmet $(UNMET) "$${a[@]}" > $(BUILD)/second.check 2>&1; rc=$$?; cat $(BUILD)/second.check; \
	  n=$$(sed -n 's/^second_check: \([0-9]*\) PASS, \([0-9]*\) UNMET (listed), \([0-9]*\) FAIL$$/\1 \3/p' $(BUILD)/second.check); \
	  echo "second $${n:-0 1}" >> $(BUILD)/test-results.txt; exit $$rc

# The same band over the whole grid (long, outside CI): the full delay sweep (1-100 mV, both
# polarities, three CMs) at every corner and temperature for the three cells, against the sizer.
BAND_FULL_OKS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(foreach t,0 27 85,$(BUILD)/pts/full/$(c)/delay/$(k)_$(t).ok)))
band-full: $(BAND_FULL_OKS)
	@rm -f $(BUILD)/band-full.txt; for c in $(CELLS); do for k in $(CORNERS); do for t in 0 27 85; do \
	  $(TCLSH) scripts/compare_predict.tcl $$c $$k $$t --delay-only --tag full; done; done; done 2>&1 | tee $(BUILD)/band-full.txt | grep -v ' IN$$' || true
	@echo "band-full: $$(grep -c ' IN$$' $(BUILD)/band-full.txt) points in, $$(grep -vc ' IN$$' $(BUILD)/band-full.txt) out"
	@! grep -vq ' IN$$' $(BUILD)/band-full.txt
# The full band run's report, committed: make band-full's lines for the landed design, written on
# purpose after that run (docs/band-full.txt); CI holds it against the points it measures itself
# (check-band-report, part of make test): a design, model or bench change that moves any of them
# makes the report stale and fails until make band-report is run again.
band-report:
	-@$(MAKE) --no-print-directory band-full
	@$(TCLSH) scripts/band_report.tcl write $(BUILD)/band-full.txt docs/band-full.txt
check-band-report: band-ci
	@$(TCLSH) scripts/band_report.tcl check docs/band-full.txt --ci $(BUILD)/band.txt > $(BUILD)/band-report.check 2>&1; rc=$$?; \
	  cat $(BUILD)/band-report.check; echo "band_report $$([ $$rc = 0 ] && echo '1 0' || echo '0 1')" >> $(BUILD)/test-results.txt; exit $$rc

# Layout sign-off of the DTC (mk/layout.mk), on the committed mag/: DRC (Magic and KLayout), LVS,
# the Magic layout check, the committed view against the generator's (layout-same), and the
# layout's planted faults (each must be caught); one test per check and per fault.
LAY_FAULTS := $(wildcard $(addprefix tests/cases/layout_faults/*.,tcl awk) $(addprefix tests/fixtures/layout_faults/*.,tcl awk))
test-layout:
	@p=0; f=0; for t in drc lvs check-layout layout-same; do \
	  if $(MAKE) --no-print-directory $$t; then p=$$((p+1)); else f=$$((f+1)); echo "test-layout: $$t FAILED"; fi; done; \
	  $(MAKE) --no-print-directory layout-faults | tee $(BUILD)/layout_faults.txt; \
	  p=$$((p + $$(grep -c '^PASS' $(BUILD)/layout_faults.txt))); f=$$((f + $$(grep -c '^FAIL' $(BUILD)/layout_faults.txt))); \
	  [ $$(grep -c '^PASS' $(BUILD)/layout_faults.txt) = $(words $(LAY_FAULTS)) ] || f=$$((f+1)); \
	  $(MAKE) --no-print-directory lvs-damage | tee $(BUILD)/lvs_damage.txt; \
	  p=$$((p + $$(grep -c '^PASS' $(BUILD)/lvs_damage.txt))); f=$$((f + $$(grep -c '^FAIL' $(BUILD)/lvs_damage.txt))); \
	  [ $$(grep -c '^PASS' $(BUILD)/lvs_damage.txt) = $$(cat $(LVS_DAMAGE) | grep -cv '^[[:space:]]*\(#\|$$\)') ] || f=$$((f+1)); \
	  echo "layout $$p $$f" >> $(BUILD)/test-results.txt; [ $$f = 0 ]

# The DTC sizing study with the layout's wiring lumped on the nodes (docs/dtc-feasibility.md; long)
dtc-study: $(NETLISTS) pex
	@bash scripts/dtc_study.sh $(JOBS)

# simulation-side planted faults (tests/cases/faults/): each row a fault expects must be caught
# (scripts/fault_judge.tcl), or stand on spec/unmet.txt as a fault row
# (each fault is held against the sound cell's CI point at the same bench, corner and temperature)
FAULT_REFS := $(shell for f in tests/cases/faults/*.fault; do c=$$(sed -n 's/^cell[[:space:]]*\([^[:space:]\#]*\).*/\1/p' $$f); \
  sed -n "s|^run[[:space:]]*\([^[:space:]]*\)[[:space:]]*\([^[:space:]]*\)[[:space:]]*\([^[:space:]\#]*\).*|$(BUILD)/pts/short/$$c/\1/\2_\3.ok|p" $$f; done)
sim-faults: $(NETLISTS) $(FAULT_REFS)
	@bash scripts/sim_faults.sh | tee $(BUILD)/faults.txt; rc=$${PIPESTATUS[0]}; \
	  echo "sim_faults $$(grep -c '^PASS' $(BUILD)/faults.txt) $$(grep -c '^FAIL' $(BUILD)/faults.txt)" >> $(BUILD)/test-results.txt; exit $$rc

# The measured figures the documents state for the landed design (docs/layout.md, "How to run"):
# each is marked with where the flow prints it, and check-docs holds it against the build
# (scripts/doc_figures.tcl); `make docs` rewrites them from the build after new sizes or a new layout.
# The files named here must hold marked figures; any other document that marks one is checked too.
DOC_FIGS := docs/layout.md docs/spec-review.md docs/dtc-redesign.md
DOC_FIG_FILES = $(sort $(DOC_FIGS) $(shell grep -l '<!--fig:' README.md docs/*.md 2>/dev/null))
docs: drc check-layout $(PEX_C)
	@$(TCLSH) scripts/doc_figures.tcl write $(DOC_FIG_FILES)
check-docs: check-ci test-layout cace-agree
	@$(TCLSH) scripts/doc_figures.tcl check $(DOC_FIG_FILES) > $(BUILD)/docs.check 2>&1; rc=$$?; \
	  grep -v '^PASS' $(BUILD)/docs.check; \
	  echo "docs $$(grep -c '^PASS' $(BUILD)/docs.check) $$(( $$(grep -c '^FAIL' $(BUILD)/docs.check) + (rc != 0 && $$(grep -c '^FAIL' $(BUILD)/docs.check) == 0) ))" >> $(BUILD)/test-results.txt; exit $$rc

# ---- tests -------------------------------------------------------------------------------------
TCL_SUITES := $(wildcard tests/*.test)

# The extraction and the netlists first, then the simulation points ahead of the other suites: the
# longest jobs (noise) start first (make -j starts jobs whose inputs are still being made late: with
# the extraction running, the extracted DTC's noise points were measured to start last and end the
# run), and no xschem run of the tests overlaps the flow's own (two at once wrote to stderr).
test: setup devtables
	@mkdir -p $(BUILD); rm -f $(BUILD)/test-results.txt
	@$(MAKE) --no-print-directory pex netlist >/dev/null || echo "test: the extraction or a netlist failed (make pex netlist)"
	@$(MAKE) --no-print-directory -k -j$(JOBS) check-ci check-held check-unmet band-ci second-ci sim-faults test-tcl test-layout cace-agree check-docs check-status check-band-report; rc=$$?; \
	  bash scripts/test_summary.sh $(BUILD)/test-results.txt; exit $$rc

test-tcl:
	@echo "== tcltest suites"
	@$(TCLSH) tests/run_suites.tcl $(BUILD)/test-results.txt $(TCL_SUITES)

clean:
	rm -rf $(BUILD)
-include mk/layout.mk
-include mk/cace.mk

# A release (a tag and the datasheet bundle) is refused while spec/unmet.txt holds a row other than a
# miss recorded out of reach (scripts/release.sh).
# make release VERSION=x.y; RELEASE_FLAGS=--dry-run checks the gate only.
.PHONY: release
release:
	@bash scripts/release.sh --unmet $(UNMET) $(RELEASE_FLAGS) $(VERSION)
