# anthill-sizer: `make` builds and signs off what exists; `make test` is CI's whole run.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
BUILD := build
CONFIGS := primitives tia vga
PRIMITIVE_SOURCES := layout/primitive_set.py layout/primitives.py layout/tech.py anthill_sizer/kit.py

# One stage: its name, its command, and its own time in seconds (design review DR3).
stage = start=$$SECONDS; echo "== stage $(1)"; rc=0; $(2) || rc=$$?; \
	echo "== stage $(1): $$((SECONDS - start)) s on $$(nproc) cores, exit $$rc"; [ $$rc -eq 0 ]

.PHONY: all primitives signoff $(addprefix signoff-,$(CONFIGS)) unit crosscheck test clean

all: primitives signoff

primitives: $(BUILD)/gds/.primitives

$(BUILD)/gds/.primitives: $(PRIMITIVE_SOURCES)
	$(PYTHON) -m layout.primitive_set $(BUILD)/gds
	touch $@

signoff: $(addprefix signoff-,$(CONFIGS))

signoff-primitives: primitives
signoff-%:
	signoff run signoff/$*.toml

unit:
	$(PYTHON) -m pytest -q -m "not built"

crosscheck:
	$(PYTHON) -m pytest -q -m built

# Order (design review DR4): unit tests that read no built file; the builds; each signoff run, whole;
# the cross-checks that read built files; the list of what is unmet.
test:
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,primitives,$(MAKE) --no-print-directory primitives)
	@$(foreach c,$(CONFIGS),$(call stage,signoff $(c),signoff run signoff/$(c).toml -v);)
	@$(call stage,crosscheck,$(MAKE) --no-print-directory crosscheck)
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
