* power.sp   active and power-down supply current of the channel
.include cells/channel.spice

.param code=8

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* detector
cdetector in 0 10p
ileak 0 in dc 1n

* control pins, power-down asserted at 40 us
vpd pdsource 0 pwl(0 0 40u 0 40.01u {vdd})
rpd pdsource pd 1k
vtrim0 trim0source 0 0
vtrim1 trim1source 0 0
vtrim2 trim2source 0 0
vtrim3 trim3source 0 {vdd}
rtrim0 trim0source trim0 1k
rtrim1 trim1source trim1 1k
rtrim2 trim2source trim2 1k
rtrim3 trim3source trim3 1k

* channel and load
xchannel in out pd trim0 trim1 trim2 trim3 vdd 0 channel
cload out 0 1p

.control
save i(vsupply) v(supply)
tran 20n 240u
meas tran supply_level avg v(supply) from=30u to=40u
meas tran active_current avg i(vsupply) from=30u to=40u
meas tran powerdown_current avg i(vsupply) from=220u to=240u
let active_mw = -active_current * supply_level * 1e3
let powerdown_ua = -powerdown_current * 1e6
echo "active_mw = $&active_mw"
echo "powerdown_ua = $&powerdown_ua"
.endc
.end
