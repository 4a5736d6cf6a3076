# CACE datasheets and the Markdown datasheet with plots (issue 4; docs/cace.md).
#   make cace-yaml      regenerate cace/*.yaml and cace/templates/ from spec/ and bench/ (committed)
#   make cace-check     fail if the committed cace/ differs from a fresh generation
#   make cace           run CACE on the three cells, every corner/temperature of the table (long)
#   make cace-typ       the same at tt/27 C only (offset: tt_mm/27 C), from build/cace/*.yaml
#   make cace-agree     CACE's tt/27 figures against CI's judged records (part of make test)
#   make datasheet-md   build/datasheet/CELL.md with plots, from the bench results in build/sim/
CACE_BIN   := .venv/bin/cace
CACE_PY    := .venv/bin/python
CACE_JOBS  ?= $(JOBS)
CACE_FLAGS := --no-progress-bar -s schematic -j $(CACE_JOBS)

.PHONY: cace-yaml cace-check cace cace-typ cace-agree datasheet-md

cace-yaml:
	@$(TCLSH) scripts/gen_cace.tcl

cace-check:
	@$(TCLSH) scripts/gen_cace.tcl --check

# one CACE process per cell in turn (CACE itself runs the condition points in parallel, -j);
# ngspice single-threaded so that -j counts cores
cace: cace-check
	@bash scripts/check_kit.sh cace
	@mkdir -p $(BUILD)/cace; fail=0; for c in $(CELLS); do s=$$(date +%s); \
	  OMP_NUM_THREADS=1 $(CACE_BIN) cace/$$c.yaml $(CACE_FLAGS) --run-path $(BUILD)/cace/runs/$$c \
	    > $(BUILD)/cace/$$c.log 2>&1; rc=$$?; [ $$rc = 0 ] || fail=1; \
	  echo "cace: $$c exit $$rc in $$(( $$(date +%s) - s )) s (log $(BUILD)/cace/$$c.log)"; done; exit $$fail

cace-typ: cace-check
	@bash scripts/check_kit.sh cace-typ
	@mkdir -p $(BUILD)/cace; $(TCLSH) scripts/gen_cace.tcl --scope typ --outdir $(BUILD)/cace >/dev/null
	@fail=0; for c in $(CELLS); do s=$$(date +%s); \
	  OMP_NUM_THREADS=1 $(CACE_BIN) $(BUILD)/cace/$$c.yaml $(CACE_FLAGS) --run-path $(BUILD)/cace/runs-typ/$$c \
	    > $(BUILD)/cace/$$c-typ.log 2>&1; rc=$$?; [ $$rc = 0 ] || fail=1; \
	  echo "cace: $$c tt/27 exit $$rc in $$(( $$(date +%s) - s )) s (log $(BUILD)/cace/$$c-typ.log)"; done; exit $$fail

# CACE's typical datasheets against CI's judged set (part of make test; scripts/cace_agree.tcl): the
# figures CACE reports at tt/27 C on its own netlist of each schematic against CI's records of the
# same points. Each cell's delay; the DTC's energy (a pJ row, with supply and fclk) and kickback
# (its wiring on pins and inner nodes of two instances) too. CELL:TOPO:PARAMETERS, comma-separated.
CACE_AGREE := comparator_st:ST:delay comparator_dt:DT:delay comparator_dtc:DTC:delay,energy,kickback
cace-agree: check-ci
	@bash scripts/check_kit.sh cace-agree
	@mkdir -p $(BUILD)/cace; rm -f $(BUILD)/cace/agree.txt; \
	  $(TCLSH) scripts/gen_cace.tcl --scope typ --outdir $(BUILD)/cace >/dev/null || echo "FAIL gen_cace --scope typ" >> $(BUILD)/cace/agree.txt; \
	  for a in $(CACE_AGREE); do IFS=: read c t ps <<< "$$a"; ps=$$(tr , ' ' <<< "$$ps"); run=$(BUILD)/cace/runs-agree/$$c; \
	    rm -rf $$run; OMP_NUM_THREADS=1 $(CACE_BIN) $(BUILD)/cace/$$c.yaml $(CACE_FLAGS) --nofail --no-plot -p $$ps \
	      --run-path $$run > $(BUILD)/cace/$$c-agree.log 2>&1 || echo "DISAGREE $$t: CACE exit $$? (log $(BUILD)/cace/$$c-agree.log)" >> $(BUILD)/cace/agree.txt; \
	    $(TCLSH) scripts/cace_agree.tcl $$t $$(ls $$run/RUN_*/summary.md 2>/dev/null || echo $$run/summary.md) \
	      $(BUILD)/results/short.txt $$ps >> $(BUILD)/cace/agree.txt 2>&1; done; \
	  cat $(BUILD)/cace/agree.txt; p=$$(grep -c '^AGREE' $(BUILD)/cace/agree.txt); f=$$(grep -vc '^AGREE' $(BUILD)/cace/agree.txt); \
	  echo "cace $$p $$f" >> $(BUILD)/test-results.txt; [ $$f = 0 ]

# matplotlib comes with CACE into .venv (make setup); nothing else is installed for it
datasheet-md:
	@$(CACE_PY) -c 'import matplotlib' 2>/dev/null || { echo "datasheet-md: no matplotlib in .venv (make setup)"; exit 1; }
	@$(CACE_PY) scripts/datasheet_md.py --build $(BUILD)
