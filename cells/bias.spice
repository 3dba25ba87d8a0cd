* ------------------------------------------------------------------------------
* bias.spice   bias generator, written by benches/gen/bias_gen.py
* ------------------------------------------------------------------------------
.subckt bias pd pdb ibn ibp ibs vgf vcas vpz pre vdd vss

* ------------------------------------------------------------------------------
* Power-down control
* ------------------------------------------------------------------------------

* pdb inverter
xinvp    pdb    pd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn    pdb    pd     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

* gm device, eight units
xgm1     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same unit as the shaper reference
xgm2     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm3     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm4     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm5     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm6     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm7     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgm8     vn     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* degenerated device, four times the gm device
xgk1     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk2     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk3     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk4     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk5     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk6     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk7     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk8     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk9     vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk10    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk11    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk12    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk13    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk14    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk15    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk16    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk17    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk18    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk19    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk20    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk21    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk22    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk23    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk24    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk25    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk26    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk27    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk28    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk29    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk30    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk31    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgk32    vp     vn     nr     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core resistor
xrc1     nr     nr1    vss  sky130_fd_pr__res_high_po_0p35 l=55
xrc2     nr1    vss    vss  sky130_fd_pr__res_high_po_0p35 l=55

* pmos mirror of the core
xpa      pa     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpac     vp     vpc    pa     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb      pb     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbc     vn     vpc    pb     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias
xcpd     vpc    vpc    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow diode sets 0.18 V across the mirror units
* The bias sinks are plain mirrors of the core, without cascodes, so the
* cascode loop cannot hold itself off.
xcpn1    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn2    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn3    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn4    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn5    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn6    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn7    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpn8    vpc    vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnp     vnc    vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcnd     vnc    vnc    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow diode sets 0.15 V across the mirror units

* nmos mirror reference
xrnp     rnm    vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnpc    vnr    vpc    rnm    vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnc     vnr    vnc    rnn    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnd     rnn    vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
xoffp    vp     pdb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn    vn     pd     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffr    vnr    pd     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
xsup     sum    vpk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsus     su     pd     sum    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuo     su     pd     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun     su     vn     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one gm unit, sinks I0/8 against the keep-alive pull-up
xsui     vp     su     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuc     vpc    su     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ opens the cascodes, whose bias needs the core current

* ------------------------------------------------------------------------------
* Output currents
* ------------------------------------------------------------------------------

* ibs, one unit
xsp      sm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspc     ibs    vpc    sm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ibn, 11 units
xnp1     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp2     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp3     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp4     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp5     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp6     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp7     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp8     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp9     nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp10    nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp11    nm     vp     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc1    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc2    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc3    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc4    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc5    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc6    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc7    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc8    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc9    ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc10   ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc11   ibn    vpc    nm     vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ibp, 11 units
xpn1     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn2     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn3     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn4     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn5     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn6     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn7     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn8     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn9     pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn10    pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn11    pm     vnr    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc1    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc2    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc3    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc4    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc5    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc6    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc7    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc8    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc9    ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc10   ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc11   ibp    vnc    pm     vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Shaper common mode
* ------------------------------------------------------------------------------

* switched divider, 0.77 of vdd
xvzs     zt     pd     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz1     zt     z1     vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz2     z1     vpz    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz3     vpz    z2     vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz4     z2     z3     vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz5     z3     z4     vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz6     z4     z5     vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz7     z5     z6     vss  sky130_fd_pr__res_high_po_0p35 l=100
xrz8     z6     vss    vss  sky130_fd_pr__res_high_po_0p35 l=70
xcvpz    vpz    vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Keep-alive reference
* ------------------------------------------------------------------------------

* weak-inversion beta multiplier
xkn1     vnk    vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_1   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_2   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_3   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_4   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_5   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_6   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_7   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2_8   vpk    vnk    rk     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp1     vpk    vpk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2     vnk    vpk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrk1     rk     rk1    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk2     rk1    rk2    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk3     rk2    rk3    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk4     rk3    rk4    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk5     rk4    rk5    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk6     rk5    rk6    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk7     rk6    rk7    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk8     rk7    rk8    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk9     rk8    rk9    vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk10    rk9    rk10   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk11    rk10   rk11   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk12    rk11   rk12   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk13    rk12   rk13   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk14    rk13   rk14   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk15    rk14   rk15   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk16    rk15   rk16   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk17    rk16   rk17   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk18    rk17   rk18   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk19    rk18   rk19   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk20    rk19   rk20   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk21    rk20   rk21   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk22    rk21   rk22   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk23    rk22   rk23   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk24    rk23   rk24   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk25    rk24   rk25   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk26    rk25   rk26   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk27    rk26   rk27   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk28    rk27   rk28   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk29    rk28   rk29   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk30    rk29   rk30   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk31    rk30   rk31   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk32    rk31   rk32   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk33    rk32   rk33   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk34    rk33   rk34   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk35    rk34   rk35   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk36    rk35   rk36   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk37    rk36   rk37   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk38    rk37   rk38   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk39    rk38   rk39   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk40    rk39   rk40   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk41    rk40   rk41   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk42    rk41   rk42   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk43    rk42   rk43   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk44    rk43   rk44   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk45    rk44   rk45   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk46    rk45   rk46   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk47    rk46   rk47   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk48    rk47   rk48   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk49    rk48   rk49   vss  sky130_fd_pr__res_high_po_0p35 l=100
xrk50    rk49   vss    vss  sky130_fd_pr__res_high_po_0p35 l=100

* keep-alive start-up
* The diode conducts only while vpk and vnk sit near the rails, so the
* reference cannot rest in its zero-current state.
xksu     vnk    vnk    vpk    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input, Mf and Mc replicas
* ------------------------------------------------------------------------------

* input replica at 83 nA per um
xinrep   v_inrep v_inrep vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ input device density
xinsk1   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinsk2   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinsk3   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinsk4   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinsk5   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinsk6   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinsk7   v_inrep vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mc replica, 20 to 30 nA
xmcsrc1  vcas   vpk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsrc2  vcas   vpk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrep   vcas   vcas   v_inrep vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvcas   vcas   vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* s_rep follower
* A wide low-threshold follower is used because a plain nfet would drop
* far more than 0.25 V with its source lifted off the substrate.
xsrep1   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep2   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep3   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep4   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep5   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep6   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep7   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrep8   vdd    v_inrep s_rep  vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrsk1   s_rep  vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrsk2   s_rep  vnk    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mf replica, 10 nA
xmfsrc   vgf    vpk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfrep   vgf    vgf    s_rep  vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ same device as Mf
xcvgf    vgf    vss    sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* pre tie in power-down
xtie     pre    pd     s_rep  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
