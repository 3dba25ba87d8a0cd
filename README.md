# amachargeshaper

A charge-readout channel for a SKY130 radiation-detector chip. It reads one
silicon strip (10 pF, 1 nA leakage) and gives a semi-Gaussian pulse with a
1.0 us peaking time. A charge-sensitive preamplifier with a subthreshold MOS
feedback and an lvt output follower is followed by a MOS pole-zero
network, a CR-RC² gm-C shaper with a 4-bit peaking-time trim and a
constant-gm bias with start-up, power-down and a defined wake-up. Every block is a SPICE subcircuit on the sky130A kit,
hand-written, or typed out by a script beside it where the netlist is
regular.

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
judged it in the whole run of `signoff run signoff/channel.toml` on commit
81ff20c, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, R and C high) and
ff_hot (ff, 1.98 V, 70 C, R and C low), with 10 fixed-seed mismatch samples
at tt where a row asks for them. Every figure comes from the schematic
netlists with junction areas and estimated wire loads. No block is drawn yet,
so no figure is from an extracted layout, and none is from the model. The
worst corner is given.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ENC (`enc`) | at most 600 e- | 450 e- | ss_cold (432 at tt, 442 at ff_hot) | met on the schematic, the extracted preamplifier is not built yet |
| ENC stretch (`enc_stretch`) | at most 350 e- | 450 e- | ss_cold | stretch, not met |
| Peaking time after trim (`peaking_time`) | 0.95 to 1.05 us | 0.980 to 1.028 us | tt to ff_hot | met |
| Peaking time after trim, mismatch (`peaking_time_mismatch`) | 0.95 to 1.05 us | 0.981 to 1.007 us | tt, 10 samples | met |
| Peaking time at code 8, before trim (`peaking_time_untrimmed`) | reported | 0.816 to 1.113 us | ff_hot to ss_cold | reported |
| Peaking time held at 0 and 70 C and 1.62 and 1.98 V (`peaking_time_held`, own row) | 0.95 to 1.05 us | 0.954 to 1.052 us | ff_hot at 70 C and 1.62 V | not met, out of reach after three attempts, pending |
| Full scale at 30 fC, typical (`function_tt`) | 0.15 to 1.0 V | 0.547 V | tt | met |
| Full scale at 30 fC (`function`) | 0.12 to 1.0 V | 0.429 to 0.682 V | ss_cold to ff_hot | met |
| Pole-zero undershoot at 30 fC (`undershoot`) | at most 2 % | 0.18 % | ss_cold | met |
| Undershoot, mismatch (`undershoot_mismatch`) | at most 2 % | 0.31 % | tt, 10 samples | met |
| INL, 0 to 30 fC (`inl`) | at most 1 % | 0.25 % | ss_cold | met |
| Active power (`active_power`) | at most 1.2 mW | 1.056 mW | tt | met |
| Power-down current (`powerdown_current`) | at most 1 uA | 0.42 uA | ff_hot | met |
| Wake-up error at 20 us (`wakeup`) | at most 1 % | 0.27 % | ss_cold | met |
| Wake-up error, mismatch (`wakeup_mismatch`, own row) | at most 1 % | 0.34 % | tt, 10 samples | met |
| Preamplifier phase margin, 0 to 30 fC (`preamp_phase_margin`) | at least 55 deg | 71.5 deg | ss_cold | met |
| Shaper loop phase margin (`shaper_phase_margin`) | at least 55 deg | 60.0 deg | ss_cold | met |
| Bias start-up (`bias_startup`) | at most 10 us | 8.17 us | ss_cold | met |
| Model against transistors (`model_agreement`) | at most 3 % | not run | | no model yet, pending |

The noise of each block at each corner is in `doc/design_notes.rst`
(`make noise`), and the crossings of the ranges (`make crossings`) in its item
1.27. Rows that are not met stand in `signoff/pending` with their reason,
together with the parts not built yet.

## 2. Use

The sign-off command `signoff` is a tool that the project needs. It is not
part of the repository. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make typical` | the channel's main job at the typical corner: a 30 fC pulse after trim, through `signoff sim` |
| `make noise CORNER=tt` | the enc bench at one corner (tt, ss_cold or ff_hot) through `signoff sim`, then its noise in electrons by block and by device, split into thermal, flicker and shot, also left in the run folder as `noise_breakdown.txt` |
| `make crossings` | each block's shortest bench and the channel's pulse, enc and peaking at the crossings of the ranges (`benches/crossings.toml`), once, outside CI; the last results are in `doc/design_notes.rst`, 1.27 |
| `.ci/run` | what CI runs: installs what it needs, rebuilds the generated netlists, runs `signoff run` on every configuration in `signoff/`, the own tests, and prints `signoff/pending` and its run time |

Other targets: `make signoff`, `make test` and `make pending`.

## 3. Contents

| Path | Contents |
|---|---|
| `cells/` | preamp, pzc, shaper, bias and gate_filter subcircuits, the top level `channel.spice`, and beside them the scripts that write the regular netlists (`bias.py`, `pzc.py`, `shaper.py`, with `netlist.py`) |
| `benches/` | ngspice decks, bench scripts, the measurement code and `crossings.toml`, the configuration of `make crossings` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | review record (`design_review.rst`), design notes (`design_notes.rst`) and the records of attempts at rows out of reach (`attempts/`) |
