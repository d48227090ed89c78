PYTHON ?= $(shell if [ -x .venv/bin/python ]; then echo .venv/bin/python; else echo $${PYTHON_EXE:-python3}; fi)
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS = 1

CORE_CELLS := aglay_inv_1 aglay_tap aglay_fill_1 aglay_fill_2
CELLS := $(CORE_CELLS)
CORNERS := typ_1p20V_25C slow_1p08V_125C
SOURCES := $(wildcard aglay/*.py) template/aglay.toml cells/library.toml

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/aglay_%.lib)
CORE_LIBS := $(CORNERS:%=build/lib/core_%.lib)
VIEWS := build/lef/aglay.lef $(LIBS) $(CORE_LIBS) build/verilog/aglay.v

# stage timer: name, then the command
define stage
	@mkdir -p build; echo "== $(1)"; start=$$(date +%s); $(2); status=$$?; \
	echo "$(1): $$(( $$(date +%s) - start )) s (exit $$status)" >> build/stages.txt; exit $$status
endef

.PHONY: all cells extracted views update-views test check signoff-core signoff-full pending clean

all: $(VIEWS)

cells: $(GDS)

extracted: $(EXTRACTED)

build/gds/%.gds: cells/%.cdl $(SOURCES)
	$(PYTHON) -m aglay.build --out build $*

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/aglay.toml $* > build/extracted.$*.log 2>&1 || { cat build/extracted.$*.log; exit 1; }

build/lef/aglay.lef: $(GDS)
	$(PYTHON) -m aglay.lef --gds build/gds --out $@ $(CELLS)

build/lib/aglay_%.lib: $(EXTRACTED) build/lef/aglay.lef
	$(PYTHON) -m aglay.characterise --corner $* --cells $(CELLS) --netlists build/extracted \
		--lef build/lef/aglay.lef --out $@ --jobs $(JOBS)

build/lib/core_%.lib: build/lib/aglay_%.lib
	$(PYTHON) -m aglay.liberty subset --cells $(CORE_CELLS) --name core_$* --out $@ $<

build/verilog/aglay.v: build/lib/aglay_typ_1p20V_25C.lib
	$(PYTHON) -m aglay.verilog --lib $< --out $@ $(CELLS)

# committed views are renewed from the build on purpose, never by make check
update-views: $(VIEWS)
	cp build/lef/aglay.lef lef/aglay.lef
	cp $(LIBS) lib/
	cp build/verilog/aglay.v verilog/aglay.v

test:
	$(PYTHON) -m pytest -q tests

signoff-core:
	signoff run signoff/aglay.toml -D set=core

signoff-full:
	signoff run signoff/aglay.toml

pending:
	@echo "== signoff/pending"; cat signoff/pending

check:
	@rm -f build/stages.txt
	$(call stage,unit tests,$(MAKE) --no-print-directory test)
	$(call stage,first-release cells and views,$(MAKE) --no-print-directory all)
	$(call stage,signoff core,$(MAKE) --no-print-directory signoff-core)
	$(call stage,signoff full,$(MAKE) --no-print-directory signoff-full)
	@$(MAKE) --no-print-directory pending
	@echo "== stage times"; cat build/stages.txt

clean:
	rm -rf build
