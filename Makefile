# ------------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the channel
# ------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists typical signoff test pending ci clean

all: netlists

# generated netlists are rebuilt and must equal the committed ones
netlists:
	@mkdir -p build/netlists
	@for generator in $(wildcard benches/gen/*.py); do \
	    cell=$$(basename $$generator .py); \
	    $(PYTHON) $$generator build/netlists/$$cell.spice || exit 1; \
	    cmp -s build/netlists/$$cell.spice cells/$$cell.spice || \
	        { echo "cells/$$cell.spice differs from $$generator"; exit 1; }; \
	done; echo "generated netlists match"

# the channel's main job at the typical corner: a 30 fC pulse after trim
typical: all
	$(SIGNOFF) sim signoff/channel.toml pulse --corner tt --samples 0

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"; cat signoff/pending

ci: signoff test pending

clean:
	rm -rf build
