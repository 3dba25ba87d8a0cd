* shaper_loop.sp   output amplifier loop gain of the shaper

* Two copies of shaper_core share one AC run: copy v takes the probe's voltage
* injection and copy i its current injection (Tian's method), so the loop gain
* comes from one plot and the DC loop stays closed.

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 1.3
rreference reference vpz 1k
creference vpz 0 100p
ireference_v 0 ibs_v 3.4u
ireference_i 0 ibs_i 3.4u
ireference_c 0 ibs_c 3.4u

* control pins, code 8
vpd pdsource 0 0
rpd pdsource pd 1k
vpdb pdbsource 0 {vdd}
rpdb pdbsource pdb 1k
vtrim0 trim0source 0 0
vtrim1 trim1source 0 0
vtrim2 trim2source 0 0
vtrim3 trim3source 0 {vdd}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k

* pole-zero network seen from pz, Cz of 24 pF as one MIM of the same area as
* the 60 units, and the 60 nA cascode current
xcz_v pz_v drive sky130_fd_pr__cap_mim_m3_1 w=108 l=108
cwire_v pz_v 0 30f
icascode_v pz_v 0 60n
xcz_i pz_i drive sky130_fd_pr__cap_mim_m3_1 w=108 l=108
cwire_i pz_i 0 30f
icascode_i pz_i 0 60n
vdrive drive 0 0

* copy v
xshaper_v pz_v out_v fb_v vpz pd pdb ibs_v trim0 trim1 trim2 trim3 vdd 0 shaper_core
vprobe_v out_v fb_v dc 0 ac 1
iprobe_v 0 out_v dc 0 ac 0
cload_v out_v 0 1p

* copy i
xshaper_i pz_i out_i fb_i vpz pd pdb ibs_i trim0 trim1 trim2 trim3 vdd 0 shaper_core
vprobe_i out_i fb_i dc 0 ac 0
iprobe_i 0 out_i dc 0 ac 1
cload_i out_i 0 1p

* closed shaper, which brings in the cell (and shaper_core with it) and gives
* the baseline of the output
xshaper_c pz_c out_c vpz pd pdb ibs_c trim0 trim1 trim2 trim3 vdd 0 shaper
cpz_c pz_c 0 24p
icascode_c pz_c 0 60n
cload_c out_c 0 1p

.control
op
let baseline = v(out_c)
echo "baseline_v = $&baseline"
ac dec 40 1k 1g
let b = i(vprobe_v)
let d = v(out_v)
let a = i(vprobe_i)
let c = v(out_i)
let gain = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find magnitude at=1k
meas ac crossover when magnitude=0 fall=1
meas ac crossing_phase find phase at=crossover
let margin = 180 + crossing_phase
let crossover_mhz = crossover/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end
