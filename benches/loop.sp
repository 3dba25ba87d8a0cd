* loop.sp   preamplifier loop gain at 0 to 30 fC
.include cells/channel.spice

* Where the preamplifier is signed off alone, the blocks around it are
* fixtures of this bench, as schematic. The channel's configuration lists them
* as cells, which replace these copies.
.include cells/pzc.spice
.include cells/shaper.spice
.include cells/bias.spice

* Two copies of the channel share one AC run: copy v takes the probe's voltage
* injection and copy i its current injection, so the loop gain comes from one
* plot and the DC loop stays closed. The nodesets keep the operating point off
* the latched state with `in` far above vdd, which is also a DC solution.

* charge state in fC: Mf's current after a charge q is 1 nA exp(q/(Cf Ut))
.param qstate=0

* supplies and control pins
* Each copy has its own supply. Through a shared source resistance the large
* injected signal of one copy would reach the other and void both ratios.
vsupply_v supply_v 0 {vdd}
rsupply_v supply_v vdd_v 0.5
vsupply_i supply_i 0 {vdd}
rsupply_i supply_i vdd_i 0.5
vpd pd 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* copy v
cdetector_v in_v 0 10p
bleak_v 0 in_v i = 1n*exp({qstate}*1e-15/(400f*8.617333e-5*(temper+273.15)))
xchannel_v in_v fb_v pz_v pz_v out_v pd trim0 trim1 trim2 trim3 vdd_v 0 channel_core
vprobe_v fb_v in_v dc 0 ac 1
iprobe_v 0 fb_v dc 0 ac 0
cload_v out_v 0 1p

* copy i
cdetector_i in_i 0 10p
bleak_i 0 in_i i = 1n*exp({qstate}*1e-15/(400f*8.617333e-5*(temper+273.15)))
xchannel_i in_i fb_i pz_i pz_i out_i pd trim0 trim1 trim2 trim3 vdd_i 0 channel_core
vprobe_i fb_i in_i dc 0 ac 0
iprobe_i 0 fb_i dc 0 ac 1
cload_i out_i 0 1p

.nodeset v(in_v)=0.9 v(in_i)=0.9

.control
foreach charge 0 10 20 30
  alterparam qstate = $charge
  reset
  ac dec 40 1k 1g

  * Middlebrook: voltage ratio of copy v, current ratio of copy i
  let return_voltage = v(fb_v)
  let forward_current = i(vprobe_i)
  let voltage_ratio = -return_voltage/(return_voltage - 1)
  let current_ratio = (1 - forward_current)/forward_current
  let gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)

  let magnitude = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac crossover when magnitude=0 fall=1
  meas ac crossing_phase find phase at=crossover
  let margin = 180 + crossing_phase
  let crossover_mhz = crossover/1e6
  echo "charge_fc = $charge"
  echo "crossover_mhz = $&crossover_mhz"
  echo "phase_margin_deg = $&margin"
  destroy all
end
.endc
.end
