SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
BUILD := build
CONFIGS := primitives tia vga
PRIMITIVE_SOURCES := layout/primitive_set.py layout/primitives.py layout/tech.py anthill_sizer/kit.py
KIT := ihp-sg13g2
TABLE_SOURCES := anthill_sizer/tables.py anthill_sizer/ngspice.py anthill_sizer/kit.py
TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss ff,$(BUILD)/tables/$(KIT)/$(device)_$(corner).npz))
SIZER := $(PYTHON) -m anthill_sizer

# one stage with its own time (DR3)
stage = start=$$SECONDS; echo "== stage $(1)"; rc=0; $(2) || rc=$$?; \
	echo "== stage $(1): $$((SECONDS - start)) s on $$(nproc) cores, exit $$rc"; [ $$rc -eq 0 ]

.PHONY: all tables predict-check primitives signoff $(addprefix signoff-,$(CONFIGS)) unit crosscheck test clean

all: tables primitives signoff

# the sizer runs as a module so that a fault's copy of the project runs its own sources
tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES)
	$(SIZER) tables

predict-check: tables
	$(SIZER) predict --check

primitives: $(BUILD)/gds/.primitives

$(BUILD)/gds/.primitives: $(PRIMITIVE_SOURCES)
	$(PYTHON) -m layout.primitive_set $(BUILD)/gds
	touch $@

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-primitives: primitives
signoff-tia: tables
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
	@$(call stage,primitives,$(MAKE) --no-print-directory primitives)
	@$(foreach c,$(CONFIGS),$(call stage,signoff $(c),signoff run signoff/$(c).toml -v);)
	@$(call stage,crosscheck,$(MAKE) --no-print-directory crosscheck)
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
