# ------------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the channel
# ------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER  ?= tt
ENC_RUNS = build/signoff/channel.sim.enc/spec/enc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := $(patsubst %.py,%,$(filter-out cells/netlist.py,$(wildcard cells/*.py)))

.PHONY: all netlists typical noise signoff test pending ci clean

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

# noise of the enc bench by block and by device at one corner
# signoff sim also exits 1 on a missed row. Only a bench that finished writes
# the breakdown file, so its presence tells that the run went through.
noise: all
	@rm -f $(ENC_RUNS)/$(CORNER)/noise_breakdown.txt
	@$(SIGNOFF) sim signoff/channel.toml enc --corner $(CORNER); status=$$?; \
	    breakdown=$(ENC_RUNS)/$(CORNER)/noise_breakdown.txt; \
	    if [ ! -f $$breakdown ]; then \
	        echo "no noise breakdown: $$breakdown is missing (signoff sim exit $$status)"; exit 1; \
	    fi; \
	    echo; cat $$breakdown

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
