* ------------------------------------------------------------------------------
* preamp.spice   charge-sensitive preamplifier, folded cascode
* ------------------------------------------------------------------------------
* The input gate is `in` and the feedback pair returns to `fb`. The channel
* joins them; the loop-gain testbench opens the loop between them. The block is
* drawn by layout/preamp.tcl and its wire loads come from the extraction, so
* this schematic carries none.
.subckt preamp in fb pre vgf inrest preset hold holdb pd pdb ibn ibp vnk vdd vss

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
xmcn   x     vbncf fold  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* load, three units of the ibp diode, and its cascode
xml1   ld    lg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xml2   ld    lg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xml3   ld    lg    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcp   x     vbpc  ld    vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=24 ps=24

* compensation at x, 2 pF, crossover near 3.5 MHz with the strip
* MIM units are at most 30 um a side in the kit, so the larger capacitors are
* split into equal units as drawn.
xcc1   x     vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc2   x     vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc3   x     vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc4   x     vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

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

* sink gate filter, about 1 Gohm into 10 pF
* The degenerated 33:1 sink would copy the bias core's noise into the input
* device's drain with its full ratio. The filter is bypassed while the preset
* holds, so the sinks settle with the bias.
xsgf   ibn   sg    preset vnk vdd vss gate_filter
xcs1   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcs2   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcs3   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcs4   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcs5   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcs6   sg    vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9

* load gate filter, 1.2 Mohm into 10 pF
* The load gate sits too low for the pseudo-resistor. With a ratio of three
* the poly resistor's own noise stays small.
xrl1   ibp   rl1   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl2   rl1   rl2   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl3   rl2   rl3   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl4   rl3   rl4   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl5   rl4   rl5   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl6   rl5   rl6   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl7   rl6   rl7   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl8   rl7   rl8   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl9   rl8   rl9   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl10  rl9   rl10  vss  sky130_fd_pr__res_high_po_0p35 l=100
xrl11  rl10  lg    vss  sky130_fd_pr__res_high_po_0p35 l=100
xcl1   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl2   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl3   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl4   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl5   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl6   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl7   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl8   lg    vdd   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xlbp   ibp   preset lg    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate references, one unit each
* Long diodes at the cascodes' current. The nmos reference is lifted by
* its resistor, so fold stays above the sink degeneration.
xbn1   vbpc  ibn   bn1   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrbn1  bn1   vss   vss  sky130_fd_pr__res_high_po_0p35 l=22
xbp2   vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbp1   vbnc  ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbn2   vbnc  vbnc  bn2   vss  sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbn2  bn2   vss   vss  sky130_fd_pr__res_high_po_0p35 l=13  $ lifts fold above the sink degeneration

* nmos cascode gate filter
* fold is a high-impedance node now, so noise on the cascode gate reaches the
* input device's drain capacitance and the input.
xcgf   vbnc  vbncf preset vnk vdd vss gate_filter
xccf1  vbncf vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xccf2  vbncf vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xccf3  vbncf vss   sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9

* ------------------------------------------------------------------------------
* Wake-up
* ------------------------------------------------------------------------------

* enable timers
* Both capacitors are held empty in power-down and charge from copies of the
* load reference, so they start only once the bias runs. The preset ends
* near 6 us at tt and the hold on the pole-zero cascode 1.7 times later.
xtp    timer ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtr    timer pd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtc    timer vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xtip   preset timer vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin   preset timer vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xhp    tmh   ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr    tmh   pd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhc    tmh   vss   sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xhip   hold  tmh   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhin   hold  tmh   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbp   holdb hold  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbn   holdb hold  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset clamps
* In power-down and until the preset ends, `in` is tied a little above its
* rest level while pre and vgf are clamped to ground, so Mf and its copies are
* off and only the leakage flows through the tie. At release Cf carries a
* large excess, which Mf removes within microseconds as vgf comes up. A
* deficit would have to be filled by the 1 nA leakage alone.
xmti   in    preset inrest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp   pre   preset vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtg   vgf   preset vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* settling current into `in` between the preset and the end of the hold
* Whatever state the release leaves, 300 nA into `in` makes Mf carry it, so a
* deficit is filled within about 2 us and pre settles about 150 mV below its
* rest. When the hold ends the current stops and pre comes up from the fast
* side of Mf, while the pole-zero cascode switch closes.
xmii   ii1   ibp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmis   ii2   preset ii1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmih   in    holdb ii2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower held off while the preset holds
* The load pulls x to the supply while the sinks start, and the follower would
* then lift pre far above its clamp.
xmpx   x     preset vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xmpf   fold  pd    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

.ends preamp
