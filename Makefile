# the virtual environment is made from PYTHON_EXE, with its site packages for klayout
BASE_PYTHON := $(or $(PYTHON_EXE),python3)
VENV := .venv
PYTHON ?= $(VENV)/bin/python
READY := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/ready)
# nproc obeys the OMP_NUM_THREADS exported below, so count the cpus this process may run on
JOBS ?= $(shell $(BASE_PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS = 1

CORE_CELLS := aglay_inv_1 aglay_dand2_1 aglay_dlat_1 aglay_tap aglay_fill_1 aglay_fill_2
CELLS := $(CORE_CELLS)
CORNERS := typ_1p20V_25C slow_1p08V_125C
SOURCES := $(wildcard aglay/*.py) template/aglay.toml cells/library.toml

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/aglay_%.lib)
CORE_LIBS := $(CORNERS:%=build/lib/core_%.lib)
VIEWS := build/lef/aglay.lef $(LIBS) $(CORE_LIBS) build/verilog/aglay.v
ENERGY := build/lib/aglay_inv_1.energy
POWERUP := build/verilog/aglay.powerup

TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
BLOCK_SEED := 42

# core block: origin on the 0.48 um Metal2 pitch, room for the TopMetal ring around the rows
core_DIE := 0 0 35.04 33.6
core_CORE := 7.2 10.08 27.84 23.52
core_LIB := build/lib/core_typ_1p20V_25C.lib
core_GDS := $(CORE_CELLS:%=build/gds/%.gds)

# stage timer: name, then the command
define stage
	@mkdir -p build; echo "== $(1)"; start=$$(date +%s); $(2); status=$$?; \
	echo "$(1): $$(( $$(date +%s) - start )) s (exit $$status)" >> build/stages.txt; exit $$status
endef

.SECONDEXPANSION:

.PHONY: all venv cells extracted views blocks update-views test check signoff-core signoff-full pending suite clean

all: views blocks

blocks: build/block/core.odb build/block/core.gds

venv: $(READY)

# pinned packages of pyproject.toml, pytest included
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check \
		$$($(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
		print(*project["dependencies"], *project["optional-dependencies"]["test"])')
	$(VENV)/bin/python -c 'import klayout.db, numpy, liberty.parser, ortools.sat.python.cp_model, pytest'
	touch $@

cells: $(GDS)

extracted: $(EXTRACTED)

views: $(VIEWS) $(ENERGY) $(POWERUP)

build/gds/%.gds: cells/%.cdl $(SOURCES) | $(READY)
	$(PYTHON) -m aglay.build --out build $*

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/aglay.toml $* > build/extracted.$*.log 2>&1 || { cat build/extracted.$*.log; exit 1; }

build/lef/aglay.lef: $(GDS) | $(READY)
	$(PYTHON) -m aglay.lef --gds build/gds --out $@ $(CELLS)

build/lib/aglay_%.lib: $(EXTRACTED) build/lef/aglay.lef | $(READY)
	$(PYTHON) -m aglay.characterise --corner $* --cells $(CELLS) --netlists build/extracted \
		--lef build/lef/aglay.lef --out $@ --jobs $(JOBS)

build/lib/core_%.lib: build/lib/aglay_%.lib | $(READY)
	$(PYTHON) -m aglay.liberty subset --cells $(CORE_CELLS) --name core_$* --out $@ $<

build/verilog/aglay.v: build/lib/aglay_typ_1p20V_25C.lib | $(READY)
	$(PYTHON) -m aglay.verilog --lib $< --out $@ $(CELLS)

# rise less fall energy of aglay_inv_1 against its hand figure
$(ENERGY): build/lib/aglay_typ_1p20V_25C.lib build/extracted/aglay_inv_1.spice | $(READY)
	$(PYTHON) -m aglay.energy --liberty $< --netlist build/extracted/aglay_inv_1.spice > $@.tmp \
		|| { cat $@.tmp; rm -f $@ $@.tmp; exit 1; }
	@cat $@.tmp; mv $@.tmp $@

# starting state of each clocked model, supply ramped or held from time zero, against its extracted cell
$(POWERUP): build/verilog/aglay.v $(EXTRACTED) | $(READY)
	$(PYTHON) -m aglay.powerup --verilog build/verilog/aglay.v --netlists build/extracted $(CELLS) > $@.tmp \
		|| { cat $@.tmp; rm -f $@ $@.tmp; exit 1; }
	@cat $@.tmp; mv $@.tmp $@

build/block/settings.tcl: $(SOURCES) | $(READY)
	@mkdir -p $(@D)
	$(PYTHON) -m aglay.block settings > $@.tmp && mv $@.tmp $@

build/block/%.odb: block/%.v block/%.sdc block/flow.tcl block/tracks.tcl build/block/settings.tcl build/lef/aglay.lef $$(%_LIB)
	BLOCK=$* OUT=build/block SETTINGS=build/block/settings.tcl TECH_LEF=$(TECH_LEF) CELL_LEF=build/lef/aglay.lef \
		NETLIST=block/$*.v SDC=block/$*.sdc LIBERTY=$($*_LIB) DIE_AREA="$($*_DIE)" CORE_AREA="$($*_CORE)" \
		SEED=$(BLOCK_SEED) openroad -no_init -exit block/flow.tcl > build/block/$*.log 2>&1 \
		|| { tail -n 40 build/block/$*.log; exit 1; }
	@grep "^block $*:" build/block/$*.log

build/block/%.gds: build/block/%.odb block/stream.py $$(%_GDS) | $(READY)
	$(PYTHON) block/stream.py --def build/block/$*.def --lef $(TECH_LEF) --lef build/lef/aglay.lef \
		--map $(LAYER_MAP) $(foreach gds,$($*_GDS),--gds $(gds)) --out $@

# committed views are renewed from the build on purpose, never by make check
update-views: $(VIEWS)
	cp build/lef/aglay.lef lef/aglay.lef
	cp $(LIBS) lib/
	cp build/verilog/aglay.v verilog/aglay.v

test: $(READY)
	$(PYTHON) -m pytest -q tests

signoff-core:
	signoff run signoff/aglay.toml -D set=core

signoff-full:
	signoff run signoff/aglay.toml

pending:
	@echo "== signoff/pending"; cat signoff/pending

# the synthesiser's score on tests/cases/synth; misses stand in signoff/pending
suite: $(READY)
	$(PYTHON) -m aglay.suite

check:
	@rm -f build/stages.txt
	$(call stage,virtual environment,$(MAKE) --no-print-directory venv)
	$(call stage,unit tests,$(MAKE) --no-print-directory test)
	$(call stage,first-release cells and views,$(MAKE) --no-print-directory views)
	$(call stage,core block,$(MAKE) --no-print-directory blocks)
	$(call stage,signoff core,$(MAKE) --no-print-directory signoff-core)
	$(call stage,synthesis suite,$(MAKE) --no-print-directory suite)
	$(call stage,signoff full,$(MAKE) --no-print-directory signoff-full)
	@$(MAKE) --no-print-directory pending
	@echo "== stage times"; cat build/stages.txt

clean:
	rm -rf build
