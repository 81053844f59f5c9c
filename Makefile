# Irva: `make` installs what is missing and writes the sample libraries; `make test` tests.
SHELL      := /bin/bash
PYTHON     ?= python3.11
VENV       := .venv
PY         := $(VENV)/bin/python
IRVA       := $(VENV)/bin/irva
KIT        := ihp-sg13g2
CDL        := $(PDK_ROOT)/$(KIT)/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
CORNER     := tt_1p20V_25C
# the proving set: kit cells from the kit's CDL, and cells the project wrote itself
CELLS      := sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_a221oi_1 sg13g2_xor2_1 sg13g2_mux2_1 \
              sg13g2_nand3_1 sg13g2_nor4_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1
OWN_CELLS  := irva_maj3
# a cell without layout takes the area of a kit cell with as many transistors (mux2_1: 12)
AREA_irva_maj3 := 18.144
NETLIST_irva_maj3 := tests/cases/maj3.cdl
EXTRACTED  := sg13g2_a21oi_1
# the development set: 32 combinational kit cells besides the proving set's (`make kit`)
DEV_CELLS  := sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 \
              sg13g2_and4_2 sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_16 sg13g2_dlygate4sd1_1 \
              sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 \
              sg13g2_inv_16 sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nand3b_1 \
              sg13g2_nor2_1 sg13g2_nor2_2 sg13g2_nor2b_2 sg13g2_nor3_2 sg13g2_nor4_2 sg13g2_or2_1 \
              sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2
# of them, what CI also builds: a four-high nmos stack whose hidden power needs the slow-node
# rule (and4_2), a point whose transient stops in its first try (mux2_2), and an input
# inverter whose energy is the pin's, not its arcs' (nand2b_1; with nor2b_2, the pair of
# the design power check)
CI_DEV_CELLS := sg13g2_and4_2 sg13g2_mux2_2 sg13g2_nand2b_1 sg13g2_nor2b_2
# CI's sample of the cells without logic arcs, one of each kind: a tie, the antenna diodes, a
# decap, a filler and the bus holder (measure/arcless.py)
CI_ARCLESS_CELLS := sg13g2_tiehi sg13g2_antennanp sg13g2_decap_4 sg13g2_fill_1 sg13g2_sighold
# what a library depends on (the solver's decks and code make no ngspice library, nor do the checks'
# and the benchmarks' own decks)
SOURCES    := $(filter-out src/irva/leakage.py src/irva/measure/solver.py src/irva/decks/device_% src/irva/decks/check_% \
              src/irva/decks/design_power% src/irva/decks/bench_%,\
              $(wildcard src/irva/*.py src/irva/measure/*.py src/irva/decks/*.sp src/irva/layout/*.tcl)) \
              pyproject.toml
SOLVER     := $(wildcard src/irva/solver/*.py src/irva/decks/device_*.sp)

# 348 K and 373 K: leakage_power per state only (their timing is not characterised yet)
HOT_TEMPS  := 74.85 99.85
hot_tag     = tt_1p20V_$(subst .,p,$(1))C
HOT_LIBS   := $(foreach t,$(HOT_TEMPS),build/irva_$(call hot_tag,$(t))_leakage.lib)
# the device tables of every geometry of the proving set, for Irva's own solver
DEVICES    := build/devices/proving_set.txt

CELL_LIBS  := $(foreach c,$(CELLS) $(OWN_CELLS),build/cells/$(c)__$(CORNER).lib)
EXT_LIBS   := $(foreach c,$(EXTRACTED),build/cells_extracted/$(c)__$(CORNER).lib)
LIBRARY    := build/irva_$(CORNER).lib
# the kit's ten cells without logic arcs: ties, the antenna diodes, decaps, fillers and the bus
# holder (`make kit`)
ARCLESS_CELLS := sg13g2_tiehi sg13g2_tielo sg13g2_antennanp sg13g2_decap_4 sg13g2_decap_8 \
              sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8 sg13g2_sighold
# the kit library: the kit's cells of the proving and the development set, and the ten without
# logic arcs, that pass kit_report
KIT_CELLS  := $(filter sg13g2_%,$(CELLS)) $(DEV_CELLS) $(ARCLESS_CELLS)
KIT_LIBS   := $(foreach c,$(KIT_CELLS),build/cells/$(c)__$(CORNER).lib)
KIT_LIBRARY:= build/irva_kit_$(CORNER).lib
SHIPPED    := $(PDK_ROOT)/$(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
EXT_LIBRARY:= build/irva_extracted_$(CORNER).lib
# CI's development-set cells, a library of their own beside the proving set's
DEV_CI_LIBRARY := build/irva_dev_$(CORNER).lib
# CI's sample of the cells without logic arcs, a library of their own
ARCLESS_CI_LIBRARY := build/irva_arcless_$(CORNER).lib

# every other condition of the specification (spec.toml's [conditions]): the kit's five other
# shipped conditions, and the skewed MOS corners sf and fs, for which the kit ships none
CORNERS    := tt_1p50V_25C ss_1p08V_125C ss_1p35V_125C ff_1p32V_m40C ff_1p65V_m40C sf_1p20V_25C fs_1p20V_25C
# CI's sample at every condition (spec.toml's [corner_sample]); `make corners` builds the whole
# proving set at each. Defined before the rules that list them: make expands a rule's
# prerequisites as it reads the rule.
CORNER_SAMPLE := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_a21oi_1 sg13g2_buf_8
SAMPLE_LIBS := $(foreach t,$(CORNERS),build/irva_sample_$(t).lib)
CORNER_LIBS := $(foreach t,$(CORNERS),build/irva_$(t).lib)

export TMPDIR ?= /tmp

.PHONY: all install libraries liberty devices test samples release release-check clean entries-grid \
        interpolation-grid kit kit-cells design-power power-convention corners solver-check solver-cost \
        solver-library
.DELETE_ON_ERROR:
.SECONDARY:

all: libraries

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

EXT_NETLISTS := $(foreach c,$(EXTRACTED),build/extracted/$(c).pex.spice)

libraries: liberty devices

# the Liberty files alone, and the device tables alone (CI times each on its own)
liberty: $(LIBRARY) $(EXT_LIBRARY) $(EXT_NETLISTS) $(HOT_LIBS) $(DEV_CI_LIBRARY) $(ARCLESS_CI_LIBRARY) $(SAMPLE_LIBS)

devices: $(DEVICES)

$(DEVICES): $(VENV)/.installed $(SOURCES) $(SOLVER)
	mkdir -p $(@D)
	$(IRVA) devices $(CDL) $(foreach c,$(CELLS),--cell $(c)) > $@.partial
	$(foreach c,$(OWN_CELLS),$(IRVA) devices $(NETLIST_$(c)) --cell $(c) >> $@.partial &&) true
	mv $@.partial $@

define hot_rules
build/cells/sg13g2_%__$(call hot_tag,$(1))_leakage.lib: $(VENV)/.installed $(SOURCES)
	$(IRVA) characterize $(CDL) --cell sg13g2_$$* --temp $(1) --scope leakage --out build/cells --runs build/runs

build/cells/irva_%__$(call hot_tag,$(1))_leakage.lib: tests/cases/%.cdl $(VENV)/.installed $(SOURCES)
	$(IRVA) characterize $$(NETLIST_irva_$$*) --cell irva_$$* --area $$(AREA_irva_$$*) --temp $(1) --scope leakage --out build/cells --runs build/runs

build/irva_$(call hot_tag,$(1))_leakage.lib: $(foreach c,$(CELLS) $(OWN_CELLS),build/cells/$(c)__$(call hot_tag,$(1))_leakage.lib)
	$(IRVA) merge $$^ --out $$@
endef
$(foreach t,$(HOT_TEMPS),$(eval $(call hot_rules,$(t))))


build/cells/sg13g2_%__$(CORNER).lib: $(VENV)/.installed $(SOURCES)
	$(IRVA) characterize $(CDL) --cell sg13g2_$* --out build/cells --runs build/runs

build/cells/irva_%__$(CORNER).lib: tests/cases/%.cdl $(VENV)/.installed $(SOURCES)
	$(IRVA) characterize $(NETLIST_irva_$*) --cell irva_$* --area $(AREA_irva_$*) --out build/cells --runs build/runs

build/extracted/%.pex.spice: $(VENV)/.installed $(SOURCES)
	$(IRVA) extract $* --out build/extracted

build/cells_extracted/%__$(CORNER).lib: build/extracted/%.pex.spice
	$(IRVA) characterize $< --cell $* --out build/cells_extracted --runs build/runs --run-suffix _extracted

# each library is written in two steps: every cell merged (build/every/), then the cells
# whose shipped comparison misses spec.toml's [shipped.*] bounds left out (signoff/accept.py;
# the list beside it, build/every/<library>.left_out.txt)
build/every/irva_%.lib:
	mkdir -p $(@D)
	$(IRVA) merge $^ --out $@

build/every/irva_$(CORNER).lib: $(CELL_LIBS)
build/every/irva_extracted_$(CORNER).lib: $(EXT_LIBS)
build/every/irva_dev_$(CORNER).lib: $(foreach c,$(CI_DEV_CELLS),build/cells/$(c)__$(CORNER).lib)
build/every/irva_arcless_$(CORNER).lib: $(foreach c,$(CI_ARCLESS_CELLS),build/cells/$(c)__$(CORNER).lib)

ACCEPT     := src/irva/signoff/accept.py src/irva/signoff/shipped.py src/irva/signoff/spec.toml
accepted = $(PY) -m irva.signoff.accept $< --shipped $(SHIPPED) --bounds $(1) --out $@ --left-out $<.left_out.txt
accepted_at = $(PY) -m irva.signoff.accept $< --shipped $(2) --bounds $(1) --out $@ --left-out $<.left_out.txt

$(LIBRARY): build/every/irva_$(CORNER).lib $(ACCEPT)
	$(call accepted,plain)

$(EXT_LIBRARY): build/every/irva_extracted_$(CORNER).lib $(ACCEPT)
	$(call accepted,extracted)

$(DEV_CI_LIBRARY): build/every/irva_dev_$(CORNER).lib $(ACCEPT)
	$(call accepted,plain)

$(ARCLESS_CI_LIBRARY): build/every/irva_arcless_$(CORNER).lib $(ACCEPT)
	$(call accepted,plain)

# every other condition of the specification: CORNERS, above
# a condition's tag spelled out: `ff_1p32V_m40C` -> --corner ff --vdd 1.32 --temp -40
tag_word    = $(word $(2),$(subst _, ,$(1)))
corner_args = --corner $(call tag_word,$(1),1) --vdd $(subst p,.,$(subst V,,$(call tag_word,$(1),2))) \
              --temp $(subst m,-,$(subst p,.,$(subst C,,$(call tag_word,$(1),3))))
# the kit's library at a condition (its name: typ, slow, fast); none at sf and fs
KIT_PROCESS_tt := typ
KIT_PROCESS_ss := slow
KIT_PROCESS_ff := fast
shipped_at  = $(if $(KIT_PROCESS_$(call tag_word,$(1),1)),$(dir $(SHIPPED))sg13g2_stdcell_$(KIT_PROCESS_$(call \
              tag_word,$(1),1))_$(call tag_word,$(1),2)_$(call tag_word,$(1),3).lib)

define corner_rules
build/cells/sg13g2_%__$(1).lib: $(VENV)/.installed $(SOURCES)
	$(IRVA) characterize $(CDL) --cell sg13g2_$$* $(call corner_args,$(1)) --out build/cells --runs build/runs

build/cells/irva_%__$(1).lib: tests/cases/%.cdl $(VENV)/.installed $(SOURCES)
	$(IRVA) characterize $$(NETLIST_irva_$$*) --cell irva_$$* --area $$(AREA_irva_$$*) $(call corner_args,$(1)) \
	  --out build/cells --runs build/runs

build/every/irva_$(1).lib: $(foreach c,$(CELLS) $(OWN_CELLS),build/cells/$(c)__$(1).lib)
build/every/irva_sample_$(1).lib: $(foreach c,$(CORNER_SAMPLE),build/cells/$(c)__$(1).lib)

# with the kit's library of the condition, the cells that miss it left out; at sf and fs,
# where the kit ships none, every cell (their check is against tt: tests/test_specification.py)
build/irva_$(1).lib build/irva_sample_$(1).lib: build/irva_%.lib: build/every/irva_%.lib $(ACCEPT)
	$(if $(call shipped_at,$(1)),$$(call accepted_at,plain,$(call shipped_at,$(1))),cp $$< $$@ && : > $$<.left_out.txt)
endef
$(foreach t,$(CORNERS),$(eval $(call corner_rules,$(t))))

# every condition's library of the proving set (not part of `all` or `test`): each one read
# strictly and by OpenSTA, against the kit's library of its condition (sf and fs: ratios to
# tt, stated), chain4 and chain5 timed at it against ngspice, the cost of each (its cells'
# cell.json); reports/shipped_compare_corners.txt
corners: $(LIBRARY) $(CORNER_LIBS)
	$(PY) -m irva.signoff.corners $(LIBRARY) $(CORNER_LIBS) --tt $(LIBRARY) --chain chain4 --chain chain5 \
	  --runs build/runs/corners --cell-runs build/runs --out reports/shipped_compare_corners.txt

# Irva's transient solver against ngspice at unseen points, every arc and hidden-power event of
# the proving set (not part of `all`; `make test` checks nand2_1's arcs): reports/solver_vs_ngspice.txt
solver-check: $(VENV)/.installed $(DEVICES)
	$(PY) -m irva.signoff.solver_check $(CELLS) $(OWN_CELLS) $(foreach c,$(OWN_CELLS),--own $(c)=$(NETLIST_$(c))) \
	  --runs build/runs/solver_check --report reports/solver_vs_ngspice.txt

# the proving set characterised by Irva's own solver (irva characterize --engine solver), merged,
# the cells that meet the kit's tables kept (signoff/accept.py), OpenSTA's reading of it, and every
# entry against the ngspice path's library (not part of `all`; `make test` runs nand2_1):
# reports/solver_library.txt
SOLVER_LIBS := $(foreach c,$(CELLS) $(OWN_CELLS),build/cells_solver/$(c)__$(CORNER).lib)
SOLVER_LIBRARY := build/irva_solver_$(CORNER).lib

build/cells_solver/sg13g2_%__$(CORNER).lib: $(VENV)/.installed $(SOURCES) $(SOLVER) src/irva/measure/solver.py $(DEVICES)
	$(IRVA) characterize $(CDL) --cell sg13g2_$* --engine solver --out build/cells_solver --runs build/runs_solver

build/cells_solver/irva_%__$(CORNER).lib: tests/cases/%.cdl $(VENV)/.installed $(SOURCES) $(SOLVER) \
    src/irva/measure/solver.py $(DEVICES)
	$(IRVA) characterize $(NETLIST_irva_$*) --cell irva_$* --area $(AREA_irva_$*) --engine solver \
	  --out build/cells_solver --runs build/runs_solver

build/every/irva_solver_$(CORNER).lib: $(SOLVER_LIBS)

$(SOLVER_LIBRARY): build/every/irva_solver_$(CORNER).lib $(ACCEPT)
	$(call accepted,plain)

solver-library: $(SOLVER_LIBRARY) build/every/irva_$(CORNER).lib
	$(PY) -m irva.signoff.solver_library build/every/irva_solver_$(CORNER).lib build/every/irva_$(CORNER).lib \
	  --cells $(CELLS) $(OWN_CELLS) --accepted $(SOLVER_LIBRARY) --report reports/solver_library.txt

# the solver's CPU-s per table point against the ngspice path's, side by side (a benchmark):
# reports/solver_cost.txt
solver-cost: $(VENV)/.installed $(DEVICES)
	$(PY) bench/solver_cost.py build/runs/solver_cost --report reports/solver_cost.txt

# the committed samples: the libraries as the last `make` wrote them
samples: libraries
	mkdir -p samples
	cp $(LIBRARY) $(EXT_LIBRARY) $(HOT_LIBS) $(DEV_CI_LIBRARY) $(ARCLESS_CI_LIBRARY) $(SAMPLE_LIBS) samples/

# the tests in as many pytest processes as there are cores, each file's tests in one of them
# (--dist loadfile): a file's module fixtures (the independent check's runs, the off-grid
# points) are made once, and the reports a file writes have one writer
TEST_WORKERS ?= $(shell nproc)
test: libraries
	$(PY) -m pytest -q -n $(TEST_WORKERS) --dist loadfile

# every Liberty entry of the sample against its own ngspice runs in every state each group
# admits, at every point of every table (the tests check spec.toml's points)
entries-grid: $(LIBRARY)
	$(PY) -m irva.signoff.independent $(LIBRARY) $(CDL) $(NETLIST_irva_maj3) --grid \
	  --runs build/runs/entries_grid --out reports/entries_grid.txt

# OpenSTA on the sample library against ngspice on a dense grid of 11 arcs, the refined
# points and the kit's interior intervals alike (the verification of refine.py's rule)
interpolation-grid: $(LIBRARY)
	$(PY) bench/interpolation_grid.py $(LIBRARY) build/runs/interpolation_grid \
	  --report reports/interpolation_grid.txt

# the design power check: chain5 (the proving set's cells) and stage_pair (nand2b_1 and
# nor2b_2 of the development set) under one input sequence, OpenSTA's report_power against
# ngspice's supply energy (tests/test_design_power.py runs it in `make test`)
design-power: $(LIBRARY) $(DEV_CI_LIBRARY)
	$(PY) -m irva.signoff.design_power $(LIBRARY) $(DEV_CI_LIBRARY) --out build/runs/design_power \
	  --report reports/design_power.txt

# the internal-power convention study (not part of `all` or `test`): every arc of the proving
# set's kit cells and of the development set's cells with an input or output stage, and
# nor4_2, in every full state at the kit's 49 points, each candidate convention against the
# kit's tables; IRVA_JOBS workers
power-convention: $(VENV)/.installed
	$(PY) bench/power_convention.py --out build/runs/power_convention --report reports/power_convention.txt

# the kit's cells at tt 1.20 V 25 C (not part of `all` or `test`): every cell of KIT_CELLS by
# the per-cell rule, a cell that fails to characterise left out rather than ending the run;
# then kit_report judges each (cell.json, OpenSTA, the shipped tables, the independent check),
# writes reports/kit_tt.txt and merges the cells that pass into $(KIT_LIBRARY). Exit status
# non-zero when a cell is left out. (The sub-make's line holds nothing else: `make -n kit`
# runs a line that names $(MAKE).)
kit: $(VENV)/.installed
	@mkdir -p build
	@set -o pipefail; $(MAKE) --no-print-directory -k kit-cells 2>&1 | tee build/kit_cells.log; \
	  echo $$? > build/kit_cells.status
	$(PY) -m irva.signoff.kit_report $(KIT_CELLS) --liberty-dir build/cells --runs build/runs \
	  --corner $(CORNER) --shipped $(SHIPPED) --netlist $(CDL) --independent-runs build/runs/kit_independent \
	  --out reports/kit_tt.txt --library $(KIT_LIBRARY) --make-log build/kit_cells.log \
	  --own $(OWN_CELLS) && test "$$(cat build/kit_cells.status)" = 0

kit-cells: $(KIT_LIBS)

# a release: refused while UNMET.md holds a row (a figure not met, an item not built),
# and refused when the list is missing or unreadable, or holds a table line that is
# neither its header, the rule under it nor a row of four cells naming a test
# (tests/<file>.py::<test>, with or without backticks)
UNMET   ?= UNMET.md
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)

release-check:
	@if [ ! -f '$(UNMET)' ] || ! cat '$(UNMET)' > /dev/null; then \
	  echo "release refused: $(UNMET) is missing or cannot be read"; exit 1; fi; \
	awk -v list='$(UNMET)' ' \
	  function trim(s) { gsub(/^[ \t\r]+|[ \t\r]+$$/, "", s); return s } \
	  /^[ \t]*\|/ { \
	    line = $$0; gsub(/\\\|/, "", line); line = trim(line); \
	    sub(/^\|/, "", line); sub(/\|$$/, "", line); \
	    n = split(line, cell, "|"); \
	    for (i = 1; i <= n; i++) cell[i] = trim(cell[i]); \
	    id = cell[1]; gsub(/`/, "", id); \
	    rule = 1; for (i = 1; i <= n; i++) if (cell[i] !~ /^:?-+:?$$/) rule = 0; \
	    if (n == 4 && id ~ /^tests\/[^ \t:]+\.py::[^ \t]+$$/) { rows++; next } \
	    if (n == 4 && (rule || tolower(id) == "test id")) next; \
	    bad++; printf "release refused: %s line %d is a table row that names no test: %s\n", list, NR, $$0 } \
	  END { \
	    if (rows) printf "release refused: %s holds %d row%s (figures not met, items not built)\n", \
	      list, rows, (rows == 1 ? "" : "s"); \
	    exit (rows || bad) ? 1 : 0 }' '$(UNMET)'

release: release-check test samples
	mkdir -p dist
	git archive --format=tar.gz --prefix=irva-$(VERSION)/ -o dist/irva-$(VERSION).tar.gz HEAD

clean:
	rm -rf build
