.subckt pzc pre pz vgf vcas vss
.ends pzc
