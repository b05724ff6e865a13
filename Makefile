SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
BUILD := build
CONFIGS := tia vga
PRIMITIVE_SOURCES := layout/primitive_set.py layout/primitives.py layout/tech.py anthill_sizer/kit.py \
	designs/tia/sized.yaml
KIT := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
TABLE_SOURCES := anthill_sizer/tables.py anthill_sizer/passives.py anthill_sizer/ngspice.py anthill_sizer/kit.py
TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss ff,$(BUILD)/tables/$(KIT)/$(device)_$(corner).npz)) \
	$(BUILD)/tables/$(KIT)/passives.yaml
SIZER := $(PYTHON) -m anthill_sizer
SIZING_SOURCES := $(wildcard anthill_sizer/sizing/*.py) anthill_sizer/spec.py anthill_sizer/units.py \
	anthill_sizer/electrode.py anthill_sizer/lookup.py tests/cases/electrodes.yaml
VIEW_SOURCES := $(wildcard anthill_sizer/views/*.py)
REBUILT := $(BUILD)/rebuilt

# one stage with its own time (DR3)
stage = start=$$SECONDS; echo "== stage $(1)"; rc=0; $(2) || rc=$$?; \
	echo "== stage $(1): $$((SECONDS - start)) s on $$(nproc) cores, exit $$rc"; [ $$rc -eq 0 ]

.PHONY: all tables predict-check size views designs netlist bench-corners study gds primitives signoff $(addprefix signoff-,$(CONFIGS)) unit \
	crosscheck test clean

all: tables size views primitives signoff

# the sizer runs as a module so that a fault's copy of the project runs its own sources
tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES)
	$(SIZER) tables

predict-check: tables
	$(SIZER) predict --check

# fresh copies of the committed generated files, which signoff's rebuilt check holds equal
size: $(REBUILT)/designs/tia/sized.yaml

$(REBUILT)/designs/tia/sized.yaml: specs/tia.yaml $(TABLES) $(SIZING_SOURCES)
	$(SIZER) size specs/tia.yaml -o $@

views: $(REBUILT)/netlist/tia.spice $(REBUILT)/benches/electrodes.inc $(REBUILT)/netlist/primitives/.tia \
	benches/.spiceinit

$(REBUILT)/netlist/tia.spice: designs/tia/sized.yaml $(VIEW_SOURCES)
	$(SIZER) views designs/tia/sized.yaml --out $(REBUILT)

$(REBUILT)/benches/electrodes.inc: tests/cases/electrodes.yaml anthill_sizer/electrode.py
	$(SIZER) electrode --spice $@

$(REBUILT)/netlist/primitives/.tia: designs/tia/sized.yaml layout/primitive_set.py
	$(PYTHON) -m layout.primitive_set --schematics $(REBUILT)/netlist/primitives
	touch $@

# the committed sized file and views, remade in place; netlist redraws the views alone, as a fault's build
# does after patching the sized file
designs: tables
	$(SIZER) size specs/tia.yaml
	$(MAKE) --no-print-directory netlist
	$(SIZER) electrode --spice benches/electrodes.inc
	$(PYTHON) -m layout.primitive_set --schematics netlist/primitives

netlist:
	$(SIZER) views designs/tia/sized.yaml

# the kit's .spiceinit beside the benches, so that a deck runs outside signoff; git ignores the copy
benches/.spiceinit: $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit
	cp $< $@

# signoff runs a row with samples at tt's samples alone on the schematic; this runs those rows at ss and ff
bench-corners: views
	$(SIZER) corners signoff/tia.toml

# Miller against indirect compensation, the design study's comparison
study: views
	$(PYTHON) tests/cases/study/compare.py

# the TIA's layout; a layout fault's build remakes it (DR12)
gds: $(BUILD)/gds/tia.gds

$(BUILD)/gds/tia.gds: layout/tia.py layout/primitives.py layout/tech.py designs/tia/sized.yaml
	$(PYTHON) -m layout.tia designs/tia/sized.yaml $@

primitives: $(BUILD)/gds/.primitives

$(BUILD)/gds/.primitives: $(PRIMITIVE_SOURCES)
	$(PYTHON) -m layout.primitive_set $(BUILD)/gds
	touch $@

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-tia: tables size views gds primitives
signoff-%:
	signoff run signoff/$*.toml

unit:
	$(PYTHON) -m pytest -q -m "not built"

crosscheck:
	$(PYTHON) -m pytest -q -m built

# order of DR4: unit tests that read no built file, the builds, each signoff run whole, the cross-checks
# that read built files, then what is unmet
test:
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,tables,$(MAKE) --no-print-directory tables)
	@$(call stage,predict,$(MAKE) --no-print-directory predict-check)
	@$(call stage,size,$(MAKE) --no-print-directory size)
	@$(call stage,views,$(MAKE) --no-print-directory views)
	@$(call stage,gds,$(MAKE) --no-print-directory gds)
	@$(call stage,primitives,$(MAKE) --no-print-directory primitives)
	@$(foreach c,$(CONFIGS),$(call stage,signoff $(c),signoff run signoff/$(c).toml -v);)
	@$(call stage,bench corners,$(MAKE) --no-print-directory bench-corners)
	@$(call stage,crosscheck,$(MAKE) --no-print-directory crosscheck)
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
