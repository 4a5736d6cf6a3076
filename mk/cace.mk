# CACE datasheets and the Markdown datasheet with plots (issue 4; docs/cace.md).
#   make cace-yaml      regenerate cace/*.yaml and cace/templates/ from spec/ and bench/ (committed)
#   make cace-check     fail if the committed cace/ differs from a fresh generation
#   make cace           run CACE on the three cells, every corner/temperature of the table (long)
#   make cace-typ       the same at tt/27 C only (offset: tt_mm/27 C), from build/cace/*.yaml
#   make datasheet-md   build/datasheet/CELL.md with plots, from the bench results in build/sim/
CACE_BIN   := .venv/bin/cace
CACE_PY    := .venv/bin/python
CACE_JOBS  ?= $(JOBS)
CACE_FLAGS := --no-progress-bar -s schematic -j $(CACE_JOBS)

.PHONY: cace-yaml cace-check cace cace-typ datasheet-md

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

# matplotlib comes with CACE into .venv (make setup); nothing else is installed for it
datasheet-md:
	@$(CACE_PY) -c 'import matplotlib' 2>/dev/null || { echo "datasheet-md: no matplotlib in .venv (make setup)"; exit 1; }
	@$(CACE_PY) scripts/datasheet_md.py --build $(BUILD)
