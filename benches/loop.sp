* loop.sp   preamplifier loop gain at 0 to 30 fC
.include cells/channel.spice

* Two copies of the channel share one AC run: copy v takes the probe's voltage
* injection and copy i its current injection (Tian's method), so the loop gain
* comes from one plot and the DC loop stays closed.

* charge state: Mf's current after a charge q is 1 nA exp(q/(Cf Ut))
.param qstate=0

* supply and control pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpd pd 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* copy v
cdetector_v in_v 0 10p
bleak_v 0 in_v i = 1n*exp({qstate}/(400f*8.617333e-5*(temper+273.15)))
xchannel_v in_v fb_v out_v pd trim0 trim1 trim2 trim3 vdd 0 channel_core
vprobe_v fb_v in_v dc 0 ac 1
iprobe_v 0 fb_v dc 0 ac 0
cload_v out_v 0 1p

* copy i
cdetector_i in_i 0 10p
bleak_i 0 in_i i = 1n*exp({qstate}/(400f*8.617333e-5*(temper+273.15)))
xchannel_i in_i fb_i out_i pd trim0 trim1 trim2 trim3 vdd 0 channel_core
vprobe_i fb_i in_i dc 0 ac 0
iprobe_i 0 fb_i dc 0 ac 1
cload_i out_i 0 1p

.control
foreach charge 0 10f 20f 30f
  alterparam qstate = $charge
  reset
  ac dec 40 1k 1g
  let b = i(vprobe_v)
  let d = v(fb_v)
  let a = i(vprobe_i)
  let c = v(fb_i)
  let gain = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)
  let magnitude = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac crossover when magnitude=0 fall=1
  meas ac crossing_phase find phase at=crossover
  let margin = 180 + crossing_phase
  echo "charge_fc = $charge"
  echo "crossover_mhz = $&crossover"
  echo "phase_margin_deg = $&margin"
  destroy all
end
.endc
.end
