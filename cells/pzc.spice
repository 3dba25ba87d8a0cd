* ------------------------------------------------------------------------------
* pzc.spice   pole-zero network of the channel
* ------------------------------------------------------------------------------
* Mz and Cz are twenty copies of the preamplifier's Mf and Cf, so their ratio
* holds over signal, process and temperature. Mc keeps the Mz drains near the
* level of `in`, as Mf's drain is, and leaves `pz` free for the shaper.
.subckt pzc pre pz vgf vcas vss

* pole-zero transistors, twenty copies of Mf
xmz1   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz2   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz3   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz4   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz5   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz6   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz7   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz8   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz9   zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz10  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz11  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz12  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz13  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz14  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz15  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz16  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz17  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz18  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz19  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz20  zs    vgf   pre   vss  sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6

* common-gate cascode, 20 nA
xmc    pz    vcas  zs    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ratio capacitor, twenty copies of Cf
xcz1   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz2   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz3   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz4   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz5   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz6   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz7   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz8   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz9   pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz10  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz11  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz12  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz13  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz14  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz15  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz16  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz17  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz18  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz19  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcz20  pz    pre   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* estimated wire load of the Mz drains
cw_zs  zs    vss  60f
.ends pzc
