* ------------------------------------------------------------------------------
* mim.spice   a lone 14 um MIM, the size of Cf
* ------------------------------------------------------------------------------
.subckt mim top bottom
xc  top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends mim
