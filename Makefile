# ----------------------------------------------------------------------
# Makefile  Builds, tests and signs off the us_gates library
# ----------------------------------------------------------------------
PYTHON  ?= python3
CELLS   := us_oa211oi_1 us_o22ai_1 us_a211oi_1 us_nand4_4
CONFIG  := signoff/usefulgatesynth.toml
RULES   := tech/sg13g2_rules.json
TEMPLATE:= tech/sg13g2_template.json
DOUBLE  := tech/sg13g2_template_double.json
SOURCES := $(wildcard usefulgatesynth/*.py usefulgatesynth/templates/*.j2 layout/*.rb) cells/catalog.toml

LIBS    := build/lib/us_gates_typ_1p20V_25C.lib build/lib/us_gates_slow_1p08V_125C.lib
JOBS    ?= $(shell nproc)

.PHONY: all install cells test signoff cases check views tech clean ordering-report qa extract lib
.DELETE_ON_ERROR:

all: install cells qa lib

install: build/.installed

# editable, so the installed command finds tech/ and cells/ in this tree
build/.installed: requirements.txt pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ======================================================================
# Rule table and template (step 1), rebuilt only on request
# ======================================================================

tech:
	$(PYTHON) -m usefulgatesynth rules --out $(RULES)
	$(PYTHON) -m usefulgatesynth template --out $(TEMPLATE)
	$(PYTHON) -m usefulgatesynth double-template --template $(TEMPLATE) --rules $(RULES) --out $(DOUBLE)

# ======================================================================
# Cells (steps 2 to 7)
# ======================================================================

cells: $(CELLS:%=build/gds/%.gds) build/lef/us_sites.lef

build/gds/%.gds: $(SOURCES) $(RULES) $(TEMPLATE) $(DOUBLE) build/.installed
	$(PYTHON) -m usefulgatesynth build $*

build/lef/us_sites.lef: $(DOUBLE) usefulgatesynth/double.py build/.installed
	$(PYTHON) -m usefulgatesynth site-lef --template $(DOUBLE) --out $@

# copy the rebuilt views over the committed ones
views: cells lib
	for cell in $(CELLS); do \
	  cp build/cdl/$$cell.cdl cells/; \
	  cp build/lef/$$cell.lef lef/; \
	  cp build/verilog/$$cell.v verilog/; \
	  cp build/doc/cells/$$cell.md doc/cells/; \
	done
	cp build/lef/us_sites.lef lef/
	mkdir -p lib && cp $(LIBS) lib/

# ======================================================================
# Pin access and diffusion-break QA
# ======================================================================

TRACKS := $(or $(FLOW_HOME),/opt/orfs/flow)/platforms/ihp-sg13g2/make_tracks.tcl

# The build writes build/qa/CELL.json for the datasheet without stopping on a
# failing pin, so the deck runs again here and its exit status gates make.
qa: cells
	for cell in $(CELLS); do \
	  rows=$$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["rows"])' build/plan/$$cell.json) || exit 1; \
	  template=$$(if [ "$$rows" = 2 ]; then echo $(DOUBLE); else echo $(TEMPLATE); fi); \
	  klayout -b -r layout/qa.rb -rd gds=build/gds/$$cell.gds -rd plan=build/plan/$$cell.json \
	    -rd rules=$(RULES) -rd template=$$template -rd tracks=$(TRACKS) \
	    -rd out=build/qa/$$cell.json || exit 1; \
	done

# ======================================================================
# Extraction and characterisation
# ======================================================================

# signoff extract writes the netlists that the characteriser and signoff's
# own checks simulate.
extract: build/extracted/.done

build/extracted/.done: $(CELLS:%=build/gds/%.gds) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)
	touch $@

# Liberty at tt and ss, and the Verilog and datasheets that read it
lib: build/lib/.done

build/lib/.done: build/extracted/.done signoff/usefulgatesynth.limits.toml signoff/pending
	$(PYTHON) -m usefulgatesynth characterise --cells $(CELLS) --jobs $(JOBS)
	touch $@

# ======================================================================
# Tests and sign-off
# ======================================================================

test: build/.installed
	$(PYTHON) -m pytest -q

signoff: cells lib
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG) | tee build/signoff.out
	@echo "== ring decks, wall time from deck written to last log line"
	@for run in build/signoff/usefulgatesynth/spec/ring_*/*/; do \
	  echo "  $$run $$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %Y $$run/run.sp) )) s"; \
	done
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# cells with repeated inputs, judged in a test configuration outside the library
cases: build/.installed
	$(PYTHON) -m usefulgatesynth build x_lit_1 x_carry_1 --catalog tests/cases/repeated_inputs.toml --out build/cases
	signoff run tests/signoff/repeated_inputs.toml --only drc,lvs,lef,logic | tee build/cases/signoff.out
	@tail -n 1 build/cases/signoff.out | grep -Eq '^SIGNOFF PARTIAL'

# the chooser against the exhaustive search; prints every miss
ordering-report: build/.installed
	$(PYTHON) -m usefulgatesynth ordering-report

# Each stage runs on its own, so its time can be printed. The ring benches
# run inside signoff, and their time is that of its spec check.
STAGES := install cells qa extract lib test ordering-report signoff cases

check:
	@mkdir -p build && : > build/stages.txt
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "$$stage $$(( $$(date +%s) - start ))" >> build/stages.txt; \
	done
	@echo "== stage times (s)"
	@cat build/stages.txt
	@$(PYTHON) -c 'import json; checks = json.load(open("build/signoff/usefulgatesynth/report.json"))["checks"]; \
	  [print("signoff %s %.0f" % (name, check.get("seconds", 0))) for name, check in checks.items()]'

clean:
	rm -rf build

# ======================================================================
# Ring-oscillator survey, outside CI
# ======================================================================

RING_JOBS ?= 2

# Every input of every ring subject at tt and ss into doc/rings.md, then
# the decks again, since they take the slowest inputs from that table.
.PHONY: rings-survey
rings-survey: cells
	$(PYTHON) benches/make_rings.py survey -j $(RING_JOBS)
	$(PYTHON) benches/make_rings.py decks

# ======================================================================
# Elmore calibration and comparison with extraction
# ======================================================================

# Extracts the cells and the kit inverter, fits the unit values at every
# corner and rewrites doc/elmore.md and benches/delay_*.sp.
.PHONY: elmore-report
elmore-report: cells
	signoff extract $(CONFIG) $(CELLS) sg13g2_inv_1
	$(PYTHON) -m usefulgatesynth.calibrate --corners tt ss --cells $(CELLS)

# ======================================================================
# Extraction mode, outside CI
# ======================================================================

# Delays with and without wire resistance at one table point of every cell,
# into build/char/extraction/CORNER/report.md. Status 3 means that the
# difference reaches 2%, so the library must extract with "rc".
.PHONY: extraction-report
extraction-report: cells
	for corner in tt ss; do \
	  $(PYTHON) -m usefulgatesynth.extraction_mode --cells $(CELLS) --corner $$corner --jobs $(JOBS); \
	  status=$$?; [ $$status = 0 ] || [ $$status = 3 ] || exit $$status; \
	done
