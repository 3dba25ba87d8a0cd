# amachargeshaper

A charge-readout channel for a SKY130 radiation-detector chip. It reads one
silicon strip (10 pF, 1 nA leakage) and gives a semi-Gaussian pulse with a
1.0 us peaking time. A charge-sensitive preamplifier with a subthreshold MOS
feedback and an lvt output follower is followed by a MOS pole-zero
network, a CR-RC² gm-C shaper with a 4-bit peaking-time trim and a
constant-gm bias with start-up, power-down and a defined wake-up. Every block is a SPICE subcircuit on the sky130A kit,
hand-written, or typed out by a script beside it where the netlist is
regular. The preamplifier, with its feedback network, is also drawn in Magic
by `layout/preamp.tcl` with the kit's device generators
([layout](doc/preamp_layout.png)), and the channel is judged with it
extracted.

```
           +---- Cf ----+                  +---- Cz = 60 Cf -----------+
           +---- Mf ----+                  +---- Mz = 60 x Mf --[Mc]---+
           |            |                  |                           |
  in ------+--[preamp]--x--[lvt SF]-- pre -+                           +--- pz --[gA]--[int1]--[int2]--[out stage]--- out
 (10 pF,     folded       Cx                                                 CR     RC      RC     gain        1 pF
  1 nA)      cascode         vgf (Mf, Mz)     vcas (Mc)     vpz (pz level)          15 + code unit pairs
                                 |                |            |                           |
  pd, trim[3:0] --------------[ bias: constant-gm on res_high_po, start-up, keep-alive, gigaohm gate filters, wake-up timers ]
```
## 1. Results

The table below holds every row of the specification as the sign-off command
judged it in the CI run of commit c5bd9f3 (`signoff run` on
`signoff/channel.toml` and `signoff/preamp.toml`), at tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, R and C high) and ff_hot (ff, 1.98 V, 70 C, R and
C low), with 10 fixed-seed mismatch samples at tt where a row asks for them.
Every channel figure is on the preamplifier as extracted from its layout
(capacitance only), with the pole-zero network, the shaper and the bias as
schematic netlists with junction areas and estimated wire loads. The sign-off
command labels such a mixed run "schematic". Only the model's agreement row
compares the behavioural model with them; every other figure is on
transistors. The
worst corner is given.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ENC (`enc`) | at most 600 e- | 473.5 e- | ss_cold (456.9 at tt, 468.4 at ff_hot) | met, preamplifier extracted |
| ENC stretch (`enc_stretch`) | at most 350 e- | 473.5 e- | ss_cold | stretch, not met |
| Peaking time after trim (`peaking_time`) | 0.95 to 1.05 us | 0.982 to 1.031 us | tt to ff_hot | met |
| Peaking time after trim, mismatch (`peaking_time_mismatch`) | 0.95 to 1.05 us | 0.982 to 1.000 us | tt, 10 samples | met |
| Peaking time at code 8, before trim (`peaking_time_untrimmed`) | reported | 0.818 to 1.115 us | ff_hot to ss_cold | reported |
| Peaking time at code 8, before trim, mismatch (`peaking_time_untrimmed_mismatch`) | reported | 0.930 to 0.996 us | tt, 10 samples | reported |
| Peaking time held at 0 and 70 C and 1.62 and 1.98 V (`peaking_time_held`, own row) | 0.95 to 1.05 us | 0.956 to 1.0545 us | ff_hot at 70 C and 1.62 V | not met, out of reach after three attempts, pending |
| Full scale at 30 fC, typical (`function_tt`) | 0.15 to 1.0 V | 0.514 V | tt | met |
| Full scale at 30 fC (`function`) | 0.12 to 1.0 V | 0.406 to 0.636 V | ss_cold to ff_hot | met |
| Pole-zero undershoot at 30 fC (`undershoot`) | at most 2 % | 0 % | every corner | met; the tail lies above the baseline, +0.20 to +0.37 % (`pulse.tail_pct`) |
| Undershoot, mismatch (`undershoot_mismatch`) | at most 2 % | 0 % | tt, 10 samples | met; tail +0.15 to +0.51 % |
| INL, 0 to 30 fC (`inl`) | at most 1 % | 0.21 % | ss_cold | met |
| Active power (`active_power`) | at most 1.2 mW | 1.056 mW | tt | met |
| Power-down current (`powerdown_current`) | at most 1 uA | 0.43 uA | ff_hot | met |
| Wake-up error at 20 us (`wakeup`) | at most 1 % | 0.31 % | ss_cold | met |
| Wake-up error, mismatch (`wakeup_mismatch`, own row) | at most 1 % | 0.45 % | tt, 10 samples | met |
| Preamplifier phase margin, 0 to 30 fC (`preamp_phase_margin`) | at least 55 deg | 71.96 deg | ss_cold | met |
| Shaper loop phase margin (`shaper_phase_margin`) | at least 55 deg | 59.96 deg | ss_cold | met |
| Bias start-up (`bias_startup`) | at most 10 us | 8.17 us | ss_cold | met |
| Model against transistors, peak at 5, 15 and 30 fC (`model_agreement`) | at most 3 % | 0.73 % | ss_cold (0.52 at tt, 0.51 at ff_hot) | met |

The drawn preamplifier alone (`signoff/preamp.toml`, SIGNOFF PASS in the same
run) is listed below.

| Item | Figure |
|---|---|
| DRC, kit KLayout deck and Magic | no violation (preamp and gate filter) |
| LVS, Magic and netgen | 136 devices and 15 ports match (preamp), 11 and 6 (gate filter) |
| Area, bounding box | 76,855 um2 |
| Wiring capacitance, extracted | 3,881 fF |
| Loop margin with the preamplifier extracted (`loop_phase_margin`, own row) | 71.96 to 75.42 deg, at least 55 |

The kit's extraction counts metal 4 over metal 3 inside each MIM as wiring,
which makes Cf read 5% large: the extracted charge gain is about 5% low and
the ENC about 5% high (`kit_extraction` in `signoff/pending`, design notes
1.29). The noise of each block at each corner is in `doc/design_notes.rst`
(`make noise`), with the change of every figure from schematic to extraction
(1.29) and the crossings of the ranges (`make crossings`, 1.27, on the
schematic of 81ff20c). Rows that are not met stand in `signoff/pending` with
their reason.

The datasheet is `doc/datasheet.rst`. The real-number model of the channel,
`model/channel.sv`, takes its parameters from block runs of the channel on
transistors that the `model` bench makes at each corner, and runs in Icarus.
The sweeps that are too long for CI run on it (`make model-sweeps`): its
linearity at 1 fC steps, its peaking time at every code and corner, and
trains of pulses at rising rate, with their results in design notes 1.32.

## 2. Use

The sign-off command `signoff` is a tool that the project needs. It is not
part of the repository. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | the channel's main job at the typical corner: a 30 fC pulse after trim, through `signoff sim` |
| `make layout` | draws the preamplifier in Magic from `layout/preamp.tcl` into `build/layout/` (also part of every target that simulates) |
| `make noise CORNER=tt` | the enc bench at one corner (tt, ss_cold or ff_hot) through `signoff sim`, then its noise in electrons by block and by device, split into thermal, flicker and shot, also left in the run folder as `noise_breakdown.txt` |
| `make crossings` | each block's shortest bench and the channel's pulse, enc and peaking at the crossings of the ranges (`benches/crossings.toml`), once, outside CI; the last results are in `doc/design_notes.rst`, 1.27 |
| `.ci/run` | what CI runs: installs what it needs, rebuilds the generated netlists and the layout, runs `signoff run` on every configuration in `signoff/` (the channel with its two planted circuit faults, and the drawn preamplifier with its layout fault), the own tests (the model's testbench and reset test in Icarus among them), and prints `signoff/pending` and its run time |

| `make model-params` | the `model` bench at the three corners through `signoff sim`, outside CI, which leaves each corner's `model_params.txt` under `build/model/bench/` |
| `make model-sweeps` | the long sweeps on the model with those parameters: linearity at 1 fC steps, peaking time against code, trains of pulses at rising rate; results in `build/model/sweeps.txt` |
| `make fault-model` | the planted fault `hold_delay_short` on a copy of the project, through the `model` and `wakeup` benches at tt |
| `make plots` | the datasheet's plots from the last sign-off run and the model sweeps (needs Debian's python3-matplotlib) |

Other targets: `make signoff`, `make test` and `make pending`.

## 3. Contents

| Path | Contents |
|---|---|
| `cells/` | preamp, pzc, shaper, bias and gate_filter subcircuits, the top level `channel.spice`, and beside them the scripts that write the regular netlists (`bias.py`, `pzc.py`, `shaper.py`, with `netlist.py`) |
| `layout/` | Magic Tcl of the preamplifier (`preamp.tcl`) and of its gate filter and wake-up cells |
| `benches/` | ngspice decks, bench scripts, the measurement code and `crossings.toml`, the configuration of `make crossings` |
| `signoff/` | the configurations of the channel and of the drawn preamplifier, the copy of the locked limits and the pending list |
| `model/` | the real-number SystemVerilog model of the channel (`channel.sv`), its self-checking testbench, its reset test and the bench driver that the `model` bench runs in Icarus |
| `tests/` | tests of the measurement code and of the model, their inputs (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.rst`) with its plots and their scripts (`plots.py`, `preamp_layout.py`), review record (`design_review.rst`), design notes (`design_notes.rst`) and the records of attempts at rows out of reach (`attempts/`) |
