SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
BUILD := build
VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python
PYTHON_BASE ?= $(firstword $(shell command -v python3.11 python3))
# the venv is built only when PYTHON is its own; a PYTHON given on the command line is used as it is
VENV_READY := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)
CONFIGS := tia vga
PRIMITIVE_SOURCES := layout/primitive_set.py layout/primitives.py layout/tech.py anthill_sizer/kit.py \
	designs/tia/sized.yaml
KIT := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
TABLE_SOURCES := anthill_sizer/tables.py anthill_sizer/passives.py anthill_sizer/ngspice.py anthill_sizer/kit.py
TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss ff tt_hot ff_hot,$(BUILD)/tables/$(KIT)/$(device)_$(corner).npz)) \
	$(BUILD)/tables/$(KIT)/passives.yaml
SIZER := $(PYTHON) -m anthill_sizer
SIZING_SOURCES := $(wildcard anthill_sizer/sizing/*.py) anthill_sizer/spec.py anthill_sizer/units.py \
	anthill_sizer/electrode.py anthill_sizer/lookup.py tests/cases/electrodes.yaml
VIEW_SOURCES := $(wildcard anthill_sizer/views/*.py)
MODEL_SOURCES := anthill_sizer/model.py specs/tia.yaml designs/tia/sized.yaml $(TABLES) $(SIZING_SOURCES)
# the datasheet's output; DATASHEET=doc/tia-datasheet.md refreshes the committed copy
DATASHEET ?= $(BUILD)/datasheet/tia-datasheet.md
VREF_RUN := $(BUILD)/signoff/tia_vref
REBUILT := $(BUILD)/rebuilt

# one stage with its own time (DR3)
stage = start=$$SECONDS; echo "== stage $(1)"; rc=0; $(2) || rc=$$?; \
	echo "== stage $(1): $$((SECONDS - start)) s on $$(nproc) cores, exit $$rc"; [ $$rc -eq 0 ]

.PHONY: all venv tables predict-check size views designs netlist study gds check-guard-ring lef primitives model \
	osdi signoff datasheet bench-sizer compare-pcells unit crosscheck test clean

all: tables size views primitives osdi signoff

# project venv with the package and its test extras, remade whenever pyproject.toml is newer
venv: $(VENV_READY)

$(VENV)/.installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_BASE) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
		|| { echo "make: Python 3.11 is needed; $(PYTHON_BASE) is $$($(PYTHON_BASE) --version 2>&1)" >&2; exit 1; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the sizer runs as a module so that a fault's copy of the project runs its own sources
tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES) | $(VENV_READY)
	$(SIZER) tables

predict-check: tables
	$(SIZER) predict --check

# fresh copies of the committed generated files, which signoff's rebuilt check holds equal
size: $(REBUILT)/designs/tia/sized.yaml $(REBUILT)/designs/vga/sized.yaml

$(REBUILT)/designs/%/sized.yaml: specs/%.yaml $(TABLES) $(SIZING_SOURCES) | $(VENV_READY)
	$(SIZER) size $< -o $@

views: $(REBUILT)/netlist/tia.spice $(REBUILT)/netlist/vga.spice $(REBUILT)/benches/electrodes.inc \
	$(REBUILT)/netlist/primitives/.tia benches/.spiceinit

$(REBUILT)/netlist/%.spice: designs/%/sized.yaml $(VIEW_SOURCES) | $(VENV_READY)
	$(SIZER) views $< --out $(REBUILT)

$(REBUILT)/benches/electrodes.inc: tests/cases/electrodes.yaml anthill_sizer/electrode.py | $(VENV_READY)
	$(SIZER) electrode --spice $@

$(REBUILT)/netlist/primitives/.tia: designs/tia/sized.yaml layout/primitive_set.py | $(VENV_READY)
	rm -f $(REBUILT)/netlist/primitives/tia_*.spice
	$(PYTHON) -m layout.primitive_set --schematics $(REBUILT)/netlist/primitives
	touch $@

# the committed sized file and views, remade in place; netlist redraws the views alone, as a fault's build
# does after patching the sized file
designs: tables
	$(SIZER) size specs/tia.yaml
	$(SIZER) size specs/vga.yaml
	$(MAKE) --no-print-directory netlist
	$(SIZER) electrode --spice benches/electrodes.inc
	rm -f netlist/primitives/tia_*.spice
	$(PYTHON) -m layout.primitive_set --schematics netlist/primitives
	$(MAKE) --no-print-directory lef
	mkdir -p lef && cp $(BUILD)/lef/tia.lef lef/tia.lef
	$(SIZER) model

netlist: | $(VENV_READY)
	$(SIZER) views designs/tia/sized.yaml
	$(SIZER) views designs/vga/sized.yaml

# the kit's .spiceinit beside the benches, so that a deck runs outside signoff; git ignores the copy
benches/.spiceinit: $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit
	cp $< $@

# Miller against indirect compensation, the design study's comparison
study: views
	$(PYTHON) tests/cases/study/compare.py

# the TIA's layout; a layout fault's build remakes it (DR12)
gds: $(BUILD)/gds/tia.gds

$(BUILD)/gds/tia.gds: layout/tia.py layout/primitives.py layout/tech.py designs/tia/sized.yaml | $(VENV_READY)
	$(PYTHON) -m layout.tia designs/tia/sized.yaml $@

# the input pair's own tap ring
check-guard-ring: $(BUILD)/gds/tia.gds | $(VENV_READY)
	$(PYTHON) -m layout.rules.guard_ring $(BUILD)/gds/tia.gds

# the TIA's LEF by Magic; its first line says it is generated, and the committed copy is lef/tia.lef
lef: $(BUILD)/lef/tia.lef

$(BUILD)/lef/tia.lef: $(BUILD)/gds/tia.gds layout/lef.tcl
	mkdir -p $(@D)
	LEF_GDS=$< LEF_CELL=tia LEF_OUT=$@.part magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc layout/lef.tcl > $(@D)/magic.log 2>&1
	{ echo "# Generated by make lef (layout/lef.tcl, Magic's lef write) from $<."; cat $@.part; } > $@
	rm $@.part

# the Verilog-A model's parameters, a fresh copy of veriloga/tia_params.va that signoff's rebuilt check holds
# equal, and the model compiled with the committed parameters
model: $(REBUILT)/veriloga/tia_params.va

$(REBUILT)/veriloga/tia_params.va: $(MODEL_SOURCES) | $(VENV_READY)
	$(SIZER) model -o $@

osdi: $(BUILD)/osdi/tia.osdi

$(BUILD)/osdi/tia.osdi: veriloga/tia.va veriloga/tia_params.va
	mkdir -p $(@D)
	openvaf $< -o $@.part.osdi > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log >&2; exit 1; }
	mv $@.part.osdi $@

primitives: $(BUILD)/gds/.primitives

$(BUILD)/gds/.primitives: $(PRIMITIVE_SOURCES) | $(VENV_READY)
	$(PYTHON) -m layout.primitive_set $(BUILD)/gds
	touch $@

# the own primitives against the kit's PCells, drawn, checked and extracted by signoff under build/pcells (DR22)
compare-pcells: $(BUILD)/gds/.primitives | $(VENV_READY)
	$(PYTHON) -m layout.compare_pcells

# each configuration whole, its output in build/signoff/CONFIG.txt; every one runs even after a failure,
# and make fails when any did
signoff_run = signoff run signoff/$(1).toml > $(BUILD)/signoff/$(1).txt 2>&1 || status=1; \
	echo "$(1): $$(tail -n 1 $(BUILD)/signoff/$(1).txt)   (log $(BUILD)/signoff/$(1).txt)";

signoff: tables size views gds lef primitives model
	@mkdir -p $(BUILD)/signoff
	@status=0; $(foreach config,$(CONFIGS),$(call signoff_run,$(config))) exit $$status

# the datasheet from the TIA's last signoff run, with the vref bench that no row runs
datasheet: | $(VENV_READY)
	mkdir -p $(BUILD)/signoff
	signoff sim signoff/tia.toml vref --corner tt,ss,ff,ss_bcs --out $(VREF_RUN) > $(VREF_RUN).txt 2>&1 \
		|| { tail -n 5 $(VREF_RUN).txt >&2; exit 1; }
	$(SIZER) datasheet -o $(DATASHEET)

# the sizer's time on each specification of its family, one after another; run it on one core with taskset
bench-sizer: tables
	@mkdir -p $(BUILD)/bench
	@$(PYTHON) -c 'import yaml; print("\n".join(entry["spec"] for entry in yaml.safe_load(open("tests/cases/specs/family.yaml"))["family"]))' \
		| while read spec; do \
			name=$$(basename $$spec .yaml); \
			$(SIZER) size $$spec -o $(BUILD)/bench/$$name.yaml > $(BUILD)/bench/$$name.txt 2>&1 || true; \
			echo "$$name: $$(tail -n 1 $(BUILD)/bench/$$name.txt | grep -oE '(candidates, |stopped after )[0-9.]+ s$$')"; \
		done

unit: | $(VENV_READY)
	$(PYTHON) -m pytest -q -m "not built"

crosscheck: | $(VENV_READY)
	$(PYTHON) -m pytest -q -m built

# order of DR4: unit tests that read no built file, the builds, each signoff run whole, the cross-checks
# that read built files, then what is unmet
test:
	@$(call stage,venv,$(MAKE) --no-print-directory venv)
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,tables,$(MAKE) --no-print-directory tables)
	@$(call stage,predict,$(MAKE) --no-print-directory predict-check)
	@$(call stage,size,$(MAKE) --no-print-directory size)
	@$(call stage,views,$(MAKE) --no-print-directory views)
	@$(call stage,gds,$(MAKE) --no-print-directory gds)
	@$(call stage,lef,$(MAKE) --no-print-directory lef)
	@$(call stage,guard ring,$(MAKE) --no-print-directory check-guard-ring)
	@$(call stage,primitives,$(MAKE) --no-print-directory primitives)
	@$(call stage,compare pcells,$(MAKE) --no-print-directory compare-pcells)
	@$(call stage,osdi,$(MAKE) --no-print-directory model osdi)
	@$(foreach c,$(CONFIGS),$(call stage,signoff $(c),signoff run signoff/$(c).toml -v);)
	@$(call stage,datasheet,$(MAKE) --no-print-directory datasheet)
	@$(call stage,crosscheck,$(MAKE) --no-print-directory crosscheck)
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
