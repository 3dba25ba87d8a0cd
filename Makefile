# ------------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the channel
# ------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := $(patsubst %.py,%,$(filter-out cells/netlist.py,$(wildcard cells/*.py)))

.PHONY: all netlists typical signoff test pending ci clean

all: netlists

# generated netlists are rebuilt and must equal the committed ones
netlists:
	@mkdir -p build/netlists
	@for cell in $(GENERATED); do \
	    name=$$(basename $$cell); \
	    $(PYTHON) $$cell.py build/netlists/$$name.spice || exit 1; \
	    cmp -s build/netlists/$$name.spice $$cell.spice || \
	        { echo "$$cell.spice differs from $$cell.py"; exit 1; }; \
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
