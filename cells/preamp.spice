* ------------------------------------------------------------------------------
* preamp.spice   charge-sensitive preamplifier, folded cascode
* ------------------------------------------------------------------------------
* The input gate is `in` and the feedback pair returns to `fb`. The channel
* joins them; the loop-gain testbench opens the loop between them.
.subckt preamp in fb pre vgf inrest pd pdb ibn ibp vdd vss

* ------------------------------------------------------------------------------
* Input device
* ------------------------------------------------------------------------------

* power-down header
* It opens the input device's source, so the folding node can be held low in
* power-down and every edge at enable pushes charge into `in`, where Mf
* removes it fast.
xmh1   src   pd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=14.5 pd=58 ps=58
xmh2   src   pd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=14.5 pd=58 ps=58

* input device, W/L 3600/0.5 at 300 uA
* 1800 um2 of gate is near capacitive matching to the strip, and moderate
* inversion gives gm near 7.4 mS.
xm1a   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1b   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1c   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1d   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1e   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1f   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1g   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1h   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1i   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1j   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1k   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162
xm1l   fold  in    src   vdd  sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=12 ad=43.5 as=43.5 pd=162 ps=162

* ------------------------------------------------------------------------------
* Folded branch
* ------------------------------------------------------------------------------

* folding sink, eleven units of three ibn diodes, gates on the filtered node sg
xms1   fold  sg    sd1   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms2   fold  sg    sd2   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms3   fold  sg    sd3   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms4   fold  sg    sd4   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms5   fold  sg    sd5   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms6   fold  sg    sd6   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms7   fold  sg    sd7   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms8   fold  sg    sd8   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms9   fold  sg    sd9   vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms10  fold  sg    sd10  vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12
xms11  fold  sg    sd11  vss  sky130_fd_pr__nfet_01v8 w=15 l=2 nf=3 ad=2.2 as=2.2 pd=12 ps=12

* sink degeneration, 8.4 kohm a unit, 0.25 V at 30 uA
* The resistor's 4kT/R sets the sink's noise floor, and gm Rs near 3 divides
* the devices' own thermal and flicker current by about four.
xrd1   sd1   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd2   sd2   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd3   sd3   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd4   sd4   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd5   sd5   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd6   sd6   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd7   sd7   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd8   sd8   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd9   sd9   vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd10  sd10  vss   vss  sky130_fd_pr__res_high_po_0p35 l=7
xrd11  sd11  vss   vss  sky130_fd_pr__res_high_po_0p35 l=7

* folding cascode, 30 uA
xmcn   x     vbnc  fold  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* load, three units of the ibp diode, and its cascode
xml1   ld    ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xml2   ld    ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xml3   ld    ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcp   x     vbpc  ld    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* compensation at x, 2 pF, crossover near 3.5 MHz with the strip
xcc    x     vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------

* lvt follower, 40 uA
* Low threshold so that x stays near 0.95 V at ss_cold with pre 0.3 V below in.
xmfo   vdd   x     pre   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=24 ps=24

* follower sink, four units of its own reference diode
* Not degenerated, because pre falls to about 0.25 V at 30 fC and ss_cold.
xmfs1  pre   fsr   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmfs2  pre   fsr   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmfs3  pre   fsr   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmfs4  pre   fsr   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xfsp   fsr   ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfsn   fsr   fsr   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* mirror references
xdn    ibn   ibn   dn    vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrdn   dn    vss   vss  sky130_fd_pr__res_high_po_0p35 l=22
xdp    ibp   ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* sink gate filter
* The 33:1 sink mirror would multiply the bias core's noise into the input
* device's drain. About 1 Mohm and 20 pF take it below the shaper passband.
xrs1   ibn   rs1   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs2   rs1   rs2   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs3   rs2   rs3   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs4   rs3   rs4   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs5   rs4   rs5   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs6   rs5   rs6   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs7   rs6   rs7   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs8   rs7   rs8   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs9   rs8   rs9   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs10  rs9   rs10  vss  sky130_fd_pr__res_high_po_0p35 l=100
xrs11  rs10  sg    vss  sky130_fd_pr__res_high_po_0p35 l=100
xcs1   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs2   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs3   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs4   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* enable timer and filter bypass
* The timer capacitor is held empty in power-down and charges from a 1:240
* copy of the load reference, so it starts only once the bias runs and takes
* about 9 us from there at tt. Until it crosses the inverter's threshold
* `in` stays tied and the bypass shorts the filter, so the sinks settle with
* the bias and the filter then holds a settled level.
xbyp   ibn   fast  sg    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp    tmr   ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtr    tmr   pd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtc    tmr   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtip   fast  tmr   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin   fast  tmr   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate references, one unit each
* Long diodes at the cascodes' current, so the folding node sits near 0.3 V
* and the load keeps about 0.3 V across it.
xbn1   vbpc  ibn   bn1   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrbn1  bn1   vss   vss  sky130_fd_pr__res_high_po_0p35 l=22
xbp2   vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbp1   vbnc  ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbn2   vbnc  vbnc  bn2   vss  sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn2  bn2   vss   vss  sky130_fd_pr__res_high_po_0p35 l=13  $ lifts fold above the sink degeneration

* power-down clamps
* The input tie holds `in` a little above its active level while the channel
* sleeps and until the enable timer has run out, so the leakage has a path and
* the charge left on `in` at release is an excess that Mf removes fast, never
* a deficit that only the leakage fills. Released at pd falling, `in` was
* drained below its rest level by Mf while the bias was still starting.
xmti   in    fast  inrest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpf   fold  pd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx   x     pd    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmpn   ibn   pd    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp   ibp   pdb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Feedback and load
* ------------------------------------------------------------------------------

* feedback transistor Mf, weak inversion at the leakage
* Kept at 16 um2. A saturated Mf of 100 um2 has a drain-source
* transcapacitance that took about 100 fF off Cf and loaded vgf with its gate.
xmf    fb    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback capacitor Cf, 400 fF, top plate on the input
xcf    fb    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* estimated wire loads
cw_in    in    vss  50f
cw_fold  fold  vss  80f
cw_x     x     vss  30f
cw_src   src   vss  60f
.ends preamp
