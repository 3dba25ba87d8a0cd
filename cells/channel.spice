* ------------------------------------------------------------------------------
* channel.spice   top level of the charge-readout channel
* ------------------------------------------------------------------------------
.subckt channel in out pd trim0 trim1 trim2 trim3 vdd vss
xcore in in pz pz out pd trim0 trim1 trim2 trim3 vdd vss channel_core
.ends channel

* ------------------------------------------------------------------------------
* Channel with the input and the shaper input each in two parts
* ------------------------------------------------------------------------------
* The loop-gain bench joins in and fb through its probe, and the model bench
* joins pz and pzs through a current probe. Everywhere else they are one net.
.subckt channel_core in fb pz pzs out pd trim0 trim1 trim2 trim3 vdd vss

* blocks
xpreamp  in  fb  pre  vgf  inrest preset hold holdb pd  pdb  ibn  ibp  vnk vdd  vss  preamp
xpzc     pre pz  vgf  vcas holdb vss                    pzc
xshaper  pzs out vpz  pd   pdb ibs  trim0 trim1 trim2 trim3 vdd vss shaper
xbias    pd  pdb preset hold ibn  ibp  ibs vgf  vcas  vpz   inrest vnk vdd  vss  bias

* estimated wire loads between the blocks, metal 2 and 3 at 0.1 to 0.2 fF/um
cwire_pre   pre   vss  40f
cwire_pz    pz    vss  30f
cwire_vgf   vgf   vss  60f
cwire_vcas  vcas  vss  20f
cwire_vpz   vpz   vss  20f
cwire_inrest inrest vss 30f
cwire_hold  hold  vss  30f
cwire_preset preset vss 20f
cwire_holdb holdb vss 40f
cwire_vnk   vnk   vss  30f
cwire_ibn   ibn   vss  20f
cwire_ibp   ibp   vss  20f
cwire_ibs   ibs   vss  30f
cwire_pd    pd    vss  30f
cwire_pdb   pdb   vss  40f
cwire_out   out   vss  20f
.ends channel_core
