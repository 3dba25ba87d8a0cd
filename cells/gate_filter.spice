* ------------------------------------------------------------------------------
* gate_filter.spice   gigaohm gate filter with wake-up bypass
* ------------------------------------------------------------------------------
.subckt gate_filter in out bypass vnk vdd vss

* ------------------------------------------------------------------------------
* Pseudo-resistor
* ------------------------------------------------------------------------------

* replica bias, about 2 nA
* The diode holds the resistor gates one weak-inversion Vsg below `in`, so
* the resistance is about 80 Vt over the bias current and follows neither
* the threshold nor the temperature (0.85 to 1.2 Gohm over the corners).
xmb1   g     vnk   gb    vss  sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmb2   gb    vnk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmd    g     g     in    in   sky130_fd_pr__pfet_01v8 w=8.42 l=10 nf=20 ad=2.442 as=2.442 pd=17.42 ps=17.42  $ 20 resistor fingers, w/nf kept above 0.42 or the model bin is missed

* resistor devices in series, one n-well on `in`
* Every junction on `out` sits in the well at the level of `in`, so none is
* reverse biased and no leakage flows through the resistor.
xmr1   in    g     r1    in   sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2   r1    g     r2    in   sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3   r2    g     r3    in   sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4   r3    g     out   in   sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------

* closed while bypass is high
* The pfet in the same well conducts at 0.8 to 1.3 V from 1.62 V, where an
* nfet with its body effect barely does. The nfet takes over below that, while
* the node starts from its power-down level. Its junction leaks a few fA into
* the gigaohm, microvolts at ff_hot.
xsw    in    bypassb out   in   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn   in    bypass out   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfip   bypassb bypass  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfin   bypassb bypass  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gate_filter
