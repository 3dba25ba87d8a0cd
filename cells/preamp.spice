.subckt preamp in pre vgf pd pdb ibn ibp vdd vss
.ends preamp
