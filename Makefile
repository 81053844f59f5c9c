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
# what a library depends on (the solver's decks and code make no library)
SOURCES    := $(filter-out src/irva/leakage.py src/irva/decks/device_% src/irva/decks/check_device%,\
              $(wildcard src/irva/*.py src/irva/decks/*.sp src/irva/layout/*.tcl)) pyproject.toml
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
EXT_LIBRARY:= build/irva_extracted_$(CORNER).lib

export TMPDIR ?= /tmp

.PHONY: all install libraries liberty devices test samples release release-check clean entries-grid \
        interpolation-grid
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
liberty: $(LIBRARY) $(EXT_LIBRARY) $(EXT_NETLISTS) $(HOT_LIBS)

devices: $(DEVICES)

$(DEVICES): $(VENV)/.installed $(SOURCES) $(SOLVER)
	mkdir -p $(@D)
	$(IRVA) devices $(CDL) $(foreach c,$(CELLS),--cell $(c)) > $@.partial
	$(foreach c,$(OWN_CELLS),$(IRVA) devices $(NETLIST_$(c)) --cell $(c) >> $@.partial;)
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

$(LIBRARY): $(CELL_LIBS)
	$(IRVA) merge $^ --out $@

$(EXT_LIBRARY): $(EXT_LIBS)
	$(IRVA) merge $^ --out $@

# the committed samples: the libraries as the last `make` wrote them
samples: libraries
	mkdir -p samples
	cp $(LIBRARY) $(EXT_LIBRARY) $(HOT_LIBS) samples/

test: libraries
	$(PY) -m pytest -q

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

# a release: refused while UNMET.md holds a row (a figure not met, an item not built)
UNMET   ?= UNMET.md
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)

release-check:
	@rows=$$(grep -c '^| `tests/' $(UNMET)); \
	if [ "$$rows" -ne 0 ]; then \
	  echo "release refused: $(UNMET) holds $$rows row$$( [ $$rows -eq 1 ] || echo s) (figures not met, items not built)"; \
	  exit 1; fi

release: release-check test samples
	mkdir -p dist
	git archive --format=tar.gz --prefix=irva-$(VERSION)/ -o dist/irva-$(VERSION).tar.gz HEAD

clean:
	rm -rf build
