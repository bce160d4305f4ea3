# DALO: build what the benches need, run the main bench, and the checks that CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build main check test signoff clean

all: main

include rtl/cosim.mk

build: cosim

main: build
	$(SIGNOFF) sim signoff/dalo.toml main --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    echo "== $$config"; \
	    $(SIGNOFF) run $$config || exit $$?; \
	done

check: build test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
