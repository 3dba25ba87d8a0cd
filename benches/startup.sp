* startup.sp   bias start-up from a supply ramp and from enable

* ------------------------------------------------------------------------------
* Supply and control
* ------------------------------------------------------------------------------

* Case A ramps the supply with pd following it, then drops pd at 40 us. Case B
* swaps in the supply ramp with pd tied low.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
vpd pdsource 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
rpd pdsource pd 1k

* preset and wake-up hold as the preamplifier's timers give them, ending 6 us
* and 10 us after enable
vpreset presetsource 0 pwl(0 0 10u {vdd} 46u {vdd} 46.01u 0)
rpreset presetsource preset 1k
vhold holdsource 0 pwl(0 0 10u {vdd} 50u {vdd} 50.01u 0)
rhold holdsource hold 1k

xbias pd pdb preset hold ibn ibp ibs vgf vcas vpz inrest vnk vdd 0 bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* preamplifier mirror references
vsense_ibn ibn ibn_load 0
xload_ibn ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* shaper reference diode, 32 units of the ibs line
vsense_ibs ibs ibs_load 0
xload_ibs1 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs2 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs3 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs4 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs5 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs6 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs7 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs8 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs9 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs10 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs11 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs12 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs13 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs14 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs15 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs16 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs17 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs18 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs19 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs20 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs21 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs22 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs23 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs24 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs25 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs26 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs27 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs28 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs29 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs30 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs31 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
xload_ibs32 ibs_load ibs_load 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38

* gates of the shaper tails on ibs, about 8100 um2 of gate
cload_ibs ibs_load 0 48p

* gate, cascode and common-mode loads with their wires
cload_vgf  vgf  0 10.06p
cload_vcas vcas 0 40f
cload_vpz  vpz  0 3p
cload_inrest inrest 0 20f

* keep-alive reference, loaded by the gate filters' bias
cload_vnk vnk 0 100f

.control
save i(vsense_ibn) i(vsense_ibs) v(vgf) v(vdd)

* The trapezoidal rule rings on the sense currents of the diode loads, so the
* runs use Gear integration.
option method=gear

* case A, supply ramp with pd high, then pd falling at 40 us
tran 10n 80u 0 20n
let supply_final = v(vdd)[length(time) - 1]
set supply_volts = "$&supply_final"
let start = 40.005u
let final_ibn = i(vsense_ibn)[length(time) - 1]
let final_ibs = i(vsense_ibs)[length(time) - 1]
let final_vgf = v(vgf)[length(time) - 1]
let outside = (abs(i(vsense_ibn) - final_ibn) gt 0.02*abs(final_ibn)) + (abs(i(vsense_ibs) - final_ibs) gt 0.02*abs(final_ibs)) + (abs(v(vgf) - final_vgf) gt 0.02*abs(final_vgf))
let late = (outside gt 0) * (time gt start) * time
let settled = vecmax(late) - start
let startup_us = (settled gt 0) * settled * 1e6
echo "startup_us = $&startup_us"
destroy all

* case B, supply ramp with pd low, from 90 % of the supply
alter @vpd[pwl] = [ 0 0 80u 0 ]
alter @vpreset[pwl] = [ 0 0 9u $supply_volts 15u $supply_volts 15.01u 0 ]
alter @vhold[pwl] = [ 0 0 9u $supply_volts 19u $supply_volts 19.01u 0 ]
tran 10n 60u 0 20n
let start = 9u
let final_ibn = i(vsense_ibn)[length(time) - 1]
let final_ibs = i(vsense_ibs)[length(time) - 1]
let final_vgf = v(vgf)[length(time) - 1]
let outside = (abs(i(vsense_ibn) - final_ibn) gt 0.02*abs(final_ibn)) + (abs(i(vsense_ibs) - final_ibs) gt 0.02*abs(final_ibs)) + (abs(v(vgf) - final_vgf) gt 0.02*abs(final_vgf))
let late = (outside gt 0) * (time gt start) * time
let settled = vecmax(late) - start
let startup_us = (settled gt 0) * settled * 1e6
echo "startup_us = $&startup_us"
.endc
.end
