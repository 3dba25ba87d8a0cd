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
judged it in the CI run of commit 19db928 (`signoff run` on
`signoff/channel.toml`), at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, R and
C high) and ff_hot (ff, 1.98 V, 70 C, R and C low), with 10 fixed-seed
mismatch samples at tt where a row asks for them. Every channel figure is on
the preamplifier as extracted from its layout (capacitance only), with the
pole-zero network, the shaper and the bias as schematic netlists with junction
areas and estimated wire loads. The sign-off command labels such a mixed run
"schematic". That run ended in SIGNOFF OPEN: the one row that failed,
`wakeup_held`, stands in `signoff/pending`. The whole `.ci/run` passed on a
clean clone in 3,626 s, over its 30-minute aim, beside other simulations on
the same cores; the CI run of 32a0598, whose circuits and benches are those
of 19db928 but the start-up bench's load (f1a4a35), took 2,322 s alone. The
worst corner is given.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ENC (`enc`) | at most 600 e- | 455.3 e- | ss_cold (440.0 at tt, 454.8 at ff_hot) | met, preamplifier extracted |
| ENC stretch (`enc_stretch`) | at most 350 e- | 455.3 e- | ss_cold | stretch, not met |
| Peaking time after trim (`peaking_time`) | 0.95 to 1.05 us | 0.987 to 1.023 us | ss_cold to ff_hot | met |
| Peaking time after trim, mismatch (`peaking_time_mismatch`) | 0.95 to 1.05 us | 0.985 to 1.005 us | tt, 10 samples | met |
| Peaking time at code 8, before trim (`peaking_time_untrimmed`) | reported | 0.853 to 1.103 us | ff_hot to ss_cold | reported |
| Peaking time at code 8, before trim, mismatch (`peaking_time_untrimmed_mismatch`) | reported | 0.951 to 1.015 us | tt, 10 samples | reported |
| Peaking time held at 0 and 70 C and 1.62 and 1.98 V (`peaking_time_held`, own row) | 0.95 to 1.05 us | 0.975 to 1.036 us | ff_hot to tt | met |
| Full scale at 30 fC, typical (`function_tt`) | 0.15 to 1.0 V | 0.501 V | tt | met |
| Full scale at 30 fC (`function`) | 0.12 to 1.0 V | 0.393 to 0.623 V | ss_cold to ff_hot | met |
| Pole-zero undershoot at 30 fC (`undershoot`) | at most 2 % | 0 % | every corner | met; the tail lies above the baseline (`pulse.tail_pct`) |
| Undershoot, mismatch (`undershoot_mismatch`) | at most 2 % | 0.09 % | tt, 10 samples | met |
| INL, 0 to 30 fC (`inl`) | at most 1 % | 0.34 % | ff_hot | met |
| Active power (`active_power`) | at most 1.2 mW | 1.106 mW | tt | met |
| Power-down current (`powerdown_current`) | at most 1 uA | 0.64 uA | ff_hot | met |
| Wake-up error at 20 us (`wakeup`) | at most 1 % | 0.17 % | ss_cold | met |
| Wake-up error, mismatch (`wakeup_mismatch`, own row) | at most 1 % | 0.18 % | tt, 10 samples | met |
| Wake-up held, pulses 20 to 200 us after enable (`wakeup_held`, own row) | at most 1 % | 5.07 % | ff_hot, 100 us after enable (0.82 % at tt, 0.28 % at ss_cold) | not met, pending |
| Preamplifier phase margin, 0 to 30 fC (`preamp_phase_margin`) | at least 55 deg | 72.62 deg | ss_cold | met |
| Shaper loop phase margin (`shaper_phase_margin`) | at least 55 deg | 58.77 deg | ss_cold | met |
| Bias start-up (`bias_startup`) | at most 10 us | 8.16 us | tt | met; 8.14 us with the start-up bench's ibs load corrected to the 0.9/10 diodes (`signoff sim` on f1a4a35) |
| Model against transistors, peak at 5, 15 and 30 fC (`model_agreement`) | at most 3 % | 0.78 % | ss_cold (0.50 % at tt, 0.41 % at ff_hot) | met |

The same run judged the channel at the ends of the supply and temperature
ranges that the locked corners do not pair (`signoff/headroom.toml`, SIGNOFF
PASS), listed below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| INL, 0 to 30 fC (`inl`) | at most 1 % | 0.12, 0.22 and 0.08 % | tt, ss (R and C high) and ff (R and C low) at 70 C and 1.62 V |
| INL, 0 to 30 fC (`inl`) | at most 1 % | 0.55 % | ff, R and C low, 0 C, 1.98 V |
| Full scale at 30 fC (`function`) | 0.12 to 1.0 V | 0.330 V | ss with R and C low, 70 C, 1.62 V |

The drawn preamplifier alone (`signoff/preamp.toml`) ended in SIGNOFF PASS
in the same run.

| Item | Figure |
|---|---|
| DRC, kit KLayout deck and Magic | no violation (preamp and gate filter) |
| LVS, Magic and netgen | preamp and gate filter match |
| Area, bounding box | 77,252 um2 |
| Wiring capacitance, extracted | 3,866 fF |
| Loop margin with the preamplifier extracted (`loop_phase_margin`, own row) | 72.62 to 75.71 deg, at least 55 |

The kit's extraction counts metal 4 over metal 3 inside each MIM as wiring.
Cf is contacted by one via column, so only 4.7 fF lie between `fb` and
`pre` beside it, and Cz carries sixty times that (`kit_extraction` in
`signoff/pending`, design notes 1.28 and 1.29). The noise of each block at each corner is in `doc/design_notes.rst`
(`make noise`), the crossings of the ranges in note 1.27 (`make crossings` on
the netlists of e8b31e3, with the preamplifier extracted), and the shaper's
headroom revision in note 1.36. With slow transistors against low resistors
and capacitors the INL misses 1%, and with the passives against the
transistors the trim cannot hold the peaking time (`corner_crossings`).
Rows that are not met stand in `signoff/pending` with their reason.

The datasheet is `doc/datasheet.rst`. The real-number model of the channel,
`model/channel.sv`, takes its parameters from block runs of the channel on
transistors that the `model` bench makes at each corner, and runs in Icarus.
The sweeps that are too long for CI run on it (`make model-sweeps`): its
linearity at 1 fC steps, its peaking time at every code and corner, and
trains of pulses at rising rate, with their results in section 8 of the
datasheet.

## 2. Use

The sign-off command `signoff` is a tool that the project needs. It is not
part of the repository. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | the channel's main job at the typical corner: a 30 fC pulse after trim, through `signoff sim` |
| `make layout` | draws the preamplifier in Magic from `layout/preamp.tcl` into `build/layout/` (also part of every target that simulates) |
| `make noise CORNER=tt` | the enc bench at one corner (tt, ss_cold or ff_hot) through `signoff sim`, then its noise in electrons by block and by device, split into thermal, flicker and shot, also left in the run folder as `noise_breakdown.txt` |
| `make crossings` | each block's shortest bench and the channel's pulse, linearity, enc and peaking at the crossings of the ranges (`benches/crossings.toml`), once, outside CI; the last results are in `doc/design_notes.rst`, 1.27 |
| `.ci/run` | what CI runs: installs what it needs, rebuilds the generated netlists and the layout, runs `signoff run` on every configuration in `signoff/` (the channel with its two planted circuit faults, the channel at the ends of the ranges in `headroom.toml`, and the drawn preamplifier with its layout fault), the own tests (the model's testbench and reset test in Icarus among them), and prints `signoff/pending` and its run time |

| `make model-params` | the `model` bench at the three corners through `signoff sim`, outside CI, which leaves each corner's `model_params.txt` under `build/model/bench/` |
| `make model-sweeps` | the long sweeps on the model with those parameters: linearity at 1 fC steps, peaking time against code, trains of pulses at rising rate; results in `build/model/sweeps.txt` |
| `make fault-model` | the planted fault `hold_delay_short` on a copy of the project, through the `model` and `wakeup` benches at tt |
| `make margins` | vds - vdsat of every device at the three corners and the ends of the ranges, at rest, at the 30 fC peak and after a wake-up, outside CI; results in design notes 1.34 |
| `make probe-wakeup`, `probe-held`, `probe-shaper`, `probe-swing`, `probe-mim` | the probes behind the design notes' figures, outside CI (benches/probes/) |
| `make probe-ends SET="NAME=VALUE"` | INL, compression by node and the shaper's tightest devices at the locked corners and the ends of the ranges, on the schematic preamplifier, optionally with constants of the cell scripts changed on a copy (design notes 1.36) |
| `make plots` | the datasheet's plots from the last sign-off run and the model sweeps (needs Debian's python3-matplotlib) |

Other targets: `make signoff`, `make test` and `make pending`.

## 3. Contents

| Path | Contents |
|---|---|
| `cells/` | preamp, pzc, shaper, bias and gate_filter subcircuits, the top level `channel.spice`, and beside them the scripts that write the regular netlists (`bias.py`, `pzc.py`, `shaper.py`, with `netlist.py`) |
| `layout/` | Magic Tcl of the preamplifier (`preamp.tcl`) and of its gate filter and wake-up cells |
| `benches/` | ngspice decks, bench scripts, the measurement code and `crossings.toml`, the configuration of `make crossings` |
| `signoff/` | the configurations of the channel, of the channel at the ends of the ranges (`headroom.toml`) and of the drawn preamplifier, the copy of the locked limits and the pending list |
| `model/` | the real-number SystemVerilog model of the channel (`channel.sv`), its self-checking testbench, its reset test and the bench driver that the `model` bench runs in Icarus |
| `tests/` | tests of the measurement code and of the model, their inputs (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.rst`) with its plots and their scripts (`plots.py`, `preamp_layout.py`), review record (`design_review.rst`), design notes (`design_notes.rst`) and the records of attempts at rows out of reach (`attempts/`) |
