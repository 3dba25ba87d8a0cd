# ------------------------------------------------------------------------------
# Makefile   build, benches and sign-off of the channel
# ------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER  ?= tt
ENC_RUNS = build/signoff/channel.sim.enc/spec/enc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := $(patsubst %.py,%,$(filter-out cells/netlist.py,$(wildcard cells/*.py)))

MAGIC   ?= magic
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout typical noise crossings margins model-params model-sweeps fault-model plots signoff test pending ci clean \
        probe-wakeup probe-held probe-shaper probe-swing probe-mim probe-ends

all: netlists layout

# generated netlists are rebuilt and must equal the committed ones
netlists:
	@mkdir -p build/netlists
	@for cell in $(GENERATED); do \
	    name=$$(basename $$cell); \
	    $(PYTHON) $$cell.py build/netlists/$$name.spice || exit 1; \
	    cmp -s build/netlists/$$name.spice $$cell.spice || \
	        { echo "$$cell.spice differs from $$cell.py"; exit 1; }; \
	done; echo "generated netlists match"

# the preamplifier's layout, from its script
# Magic leaves a failed script at its prompt and exits 0, so the GDS is removed
# first and its presence tells that the script ran through.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/preamp.gds build/layout/gate_filter.gds
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl </dev/null > build/layout/magic.log 2>&1; \
	    if [ ! -f build/layout/preamp.gds ]; then \
	        grep -i -B2 -A8 "error" build/layout/magic.log | head -40; \
	        echo "layout/preamp.tcl did not write build/layout/preamp.gds"; exit 1; \
	    fi; echo "layout written: build/layout/preamp.gds"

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

# each block's shortest bench, and the channel's pulse, linearity, enc and
# peaking, once at the crossings of the ranges (benches/crossings.toml),
# outside CI
# A missed row is a result and is kept in the log; a bench that could not run
# (signoff sim exit 2) fails the target.
CROSSING_BENCHES = loop shaper_loop startup pulse linearity enc peaking
CROSSING_CORNERS = ss_hot_low,ff_cold_low,ff_hot_low,ss_rc_low,ss_rc_low_hot,ff_rc_high
crossings: all
	@mkdir -p build/crossings; failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	        -j 5 --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; status=$$?; \
	    echo "== $$bench (signoff sim exit $$status)"; \
	    grep -E "^($$bench|row) " build/crossings/$$bench.log; \
	    [ $$status -le 1 ] || failed=1; \
	done; exit $$failed

# saturation margin of every signal-path device at each corner and at the ends
# of its range, at rest, at the 30 fC peak and after a wake-up, outside CI
# The probe runs the schematic preamplifier. A margin under 0.1 V is a
# result and is printed. A run that fails or a device quantity that is
# missing fails the target.
margins: netlists
	$(PYTHON) benches/probes/margins.py build/margins

# the model bench at the three corners, for its parameter files, outside CI
# A missed row is a result; a bench that could not run fails the target.
MODEL_RUNS = build/model/bench
model-params: all
	@$(SIGNOFF) sim signoff/channel.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    --out $(MODEL_RUNS) > build/model-params.log 2>&1; status=$$?; \
	    grep -E "^(model|row) " build/model-params.log; \
	    [ $$status -le 1 ] || { tail -20 build/model-params.log; exit 1; }

# long sweeps on the model: linearity at 1 fC steps, peaking time against
# code, pulse trains at rising rate; the results are in build/model/sweeps.txt
model-sweeps: model-params
	$(PYTHON) benches/model_sweeps.py $(MODEL_RUNS) build/model

# the planted wake-up fault on a copy, through the model and wakeup benches at
# tt, outside CI
FAULT_COPY = build/fault_copy
fault-model:
	@rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	@git ls-files | tar cf - -T - | tar xf - -C $(FAULT_COPY)
	@cd $(FAULT_COPY) && patch -s -p1 < $(CURDIR)/tests/faults/hold_delay_short.patch && $(MAKE) -s all
	@cd $(FAULT_COPY) && $(SIGNOFF) sim signoff/channel.toml model wakeup --corner tt --samples 0 \
	    > ../fault-model.log 2>&1; status=$$?; grep -E "^(model|wakeup|row) " ../fault-model.log; \
	    [ $$status -le 1 ]

# the datasheet's plots, from the last sign-off run and the model sweeps
plots:
	$(PYTHON) doc/plots.py build/signoff/channel build/model/peaking_code.txt

# probes of the design notes and the datasheet at the three corners, outside
# CI: wake-up levels and delayed pulses, the peaking time held over
# temperature and supply, the shaper's group delay over supply, and rest
# levels and swings; each at the corner's trimmed code, figures in
# build/probes/NAME/figures.txt
PROBES        = wakeup held shaper swing
PROBE_CORNERS = tt,ss_cold,ff_hot
$(addprefix probe-,$(PROBES)): probe-%: all
	@rm -rf build/probes/$* && mkdir -p build/probes/$*
	@$(SIGNOFF) sim benches/probes/probes.toml probe_$* --corner $(PROBE_CORNERS) --samples 0 -j 2 \
	    --out build/probes/$* > build/probes/$*.log 2>&1; status=$$?; \
	    $(PYTHON) benches/probes/table.py build/probes/$*/spec/probe_$* $(PROBE_CORNERS) \
	        build/probes/$*/figures.txt || { tail -20 build/probes/$*.log; exit 1; }; \
	    [ $$status -eq 0 ] || { echo "signoff sim exit $$status, see build/probes/$*.log"; exit 1; }

# INL, compression by node and the shaper's tightest devices at the locked
# corners and the ends of signoff/headroom.toml, on the schematic
# preamplifier, outside CI. SET holds NAME=VALUE constants of cells/shaper.py
# and cells/bias.py, applied to a copy, for example
# make probe-ends SET="LOAD_FINGERS_QUIET=4" ENDS=build/probes/ends_quiet4
ENDS         ?= build/probes/ends
ENDS_CORNERS ?= tt,ss_cold,ff_hot,tt_hot_low,ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low_hot
probe-ends: netlists
	$(PYTHON) benches/probes/ends.py $(ENDS) --corners $(ENDS_CORNERS) $(foreach setting,$(SET),--set $(setting))

# a lone 14 um MIM, drawn and extracted as Cf is; prints the capacitance that
# the extraction adds between its plates beside the device
probe-mim:
	@rm -rf build/probes/mim && mkdir -p build/probes/mim
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) benches/probes/mim.tcl </dev/null \
	    > build/probes/mim/magic.log 2>&1; \
	    [ -f build/probes/mim/mim.gds ] || { echo "benches/probes/mim.tcl did not write build/probes/mim/mim.gds"; exit 1; }
	@$(SIGNOFF) extract benches/probes/mim.toml mim --to build/probes/mim > build/probes/mim/extract.log 2>&1 \
	    || { cat build/probes/mim/extract.log; exit 1; }
	@awk '/^C/ && ($$2 == "top" && $$3 == "bottom" || $$2 == "bottom" && $$3 == "top") \
	        { found = 1; printf "wiring between the plates: %.2f fF\n", $$4 * 1e15 } \
	    END { if (!found) { print "no capacitance between the plates in build/probes/mim/mim.spice"; exit 1 } }' \
	    build/probes/mim/mim.spice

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
