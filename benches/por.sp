Power-on detector and fuse read timer

.param tbrown=30u
.csparam vdd_cs={vdd}

* Supply
* A 10 us ramp, then a brown-out to 0.9 V (5 us down, 10 us held, 10 us up).
vin vin 0 pwl(0 0 10u {vdd} {tbrown} {vdd} {tbrown+5u} 0.9 {tbrown+15u} 0.9 {tbrown+25u} {vdd})

xdut vin 0 pok rd rdone por

* Estimated loads
cpok pok 0 0.15p $ fuse read logic and the amplifier enables
crd rd 0 0.3p $ gates of the fuse latches
crdone rdone 0 0.05p $ one logic input

.save v(vin) v(pok) v(rd) v(rdone) i(vin)

.control
* Run the fast ramp and the brown-out
tran 1n 80u 0 1n

* Take half of VIN as the logic threshold, but 0.3 V while VIN is below 0.6 V, so that noise near zero
* supply is never counted as an edge
let half = 0.5*v(vin) + (0.3 - 0.5*v(vin))*(v(vin) lt 0.6)

* Time the first read
meas tran tpok1 when v(pok)=half rise=1
meas tran trd1 when v(rd)=half rise=1
meas tran tend1 when v(rd)=half fall=1
meas tran trip_rise_10us_v find v(vin) when v(pok)=half rise=1
meas tran tdone1 when v(rdone)=half rise=1
let rd_us = 1e6*(tend1 - trd1)
let pok_to_rd_end_us = 1e6*(tend1 - tpok1)
let rdone_after_rd_ns = 1e9*(tdone1 - tend1)
echo "rd_us = $&rd_us"
echo "trip_rise_10us_v = $&trip_rise_10us_v"
echo "pok_to_rd_end_us = $&pok_to_rd_end_us"
echo "rdone_after_rd_ns = $&rdone_after_rd_ns"

* Check that the brown-out clears rdone
meas tran done_before find v(rdone) at=28u
meas tran done_low min v(rdone) from=35u to=45u
let brownout_rdone_cleared = (done_before gt 0.9*vdd_cs) * (done_low lt 0.1)
echo "brownout_rdone_cleared = $&brownout_rdone_cleared"

* Time the read after the brown-out
meas tran tpok2 when v(pok)=half rise=2
meas tran trd2 when v(rd)=half rise=2
meas tran tend2 when v(rd)=half fall=2
meas tran tdone2 when v(rdone)=half rise=2
let rd_brownout_us = 1e6*(tend2 - trd2)
let pok_to_rd_end_brownout_us = 1e6*(tend2 - tpok2)
let rdone_after_rd_brownout_ns = 1e9*(tdone2 - tend2)
echo "rd_brownout_us = $&rd_brownout_us"
echo "pok_to_rd_end_brownout_us = $&pok_to_rd_end_brownout_us"
echo "rdone_after_rd_brownout_ns = $&rdone_after_rd_brownout_ns"

* Count rd pulses over the whole run
let high = v(rd) gt half
let last = length(high) - 1
let rises = (high[1,last] gt high[0,last - 1])
let pulses = mean(rises)*length(rises)
echo "pulses = $&pulses"

* Average the supply current after the read
meas tran iavg avg i(vin) from=25u to=30u
let iq_ua = -1e6*iavg
echo "iq_ua = $&iq_ua"
meas tran iavg2 avg i(vin) from=70u to=80u
let iq_after_brownout_ua = -1e6*iavg2
echo "iq_after_brownout_ua = $&iq_after_brownout_ua"
destroy all

* Run the slow ramp
alter @vin[pwl] = [ 0 0 100u $&vdd_cs ]
tran 1n 110u 0 1n
let half = 0.5*v(vin) + (0.3 - 0.5*v(vin))*(v(vin) lt 0.6)
meas tran trip_rise_100us_v find v(vin) when v(pok)=half rise=1
echo "trip_rise_100us_v = $&trip_rise_100us_v"

* Time the read at the trip and check that it is full swing
meas tran trds when v(rd)=half rise=1
meas tran tends when v(rd)=half fall=1
meas tran vin_at_rd_slow_v find v(vin) when v(rd)=half rise=1
echo "vin_at_rd_slow_v = $&vin_at_rd_slow_v"
let rd_slow_us = 1e6*(tends - trds)
echo "rd_slow_us = $&rd_slow_us"
let drop = v(vin) - v(rd)
let from = trds + 100n
let to = tends - 100n
meas tran drop_max max drop from=$&from to=$&to
let rd_slow_drop_mv = 1000*drop_max
echo "rd_slow_drop_mv = $&rd_slow_drop_mv"

* Measure the edges of rd from 10 to 90% of VIN
let low_level = 0.1*v(vin)
let high_level = 0.9*v(vin)
let edge_from = trds - 100n
meas tran tr10 when v(rd)=low_level rise=1 td=$&edge_from
meas tran tr90 when v(rd)=high_level rise=1 td=$&edge_from
meas tran tf90 when v(rd)=high_level fall=1 td=$&edge_from
meas tran tf10 when v(rd)=low_level fall=1 td=$&edge_from
let rd_slow_rise_ns = 1e9*(tr90 - tr10)
let rd_slow_fall_ns = 1e9*(tf10 - tf90)
echo "rd_slow_rise_ns = $&rd_slow_rise_ns"
echo "rd_slow_fall_ns = $&rd_slow_fall_ns"

* Count rd pulses on the slow ramp
let high = v(rd) gt half
let last = length(high) - 1
let rises = (high[1,last] gt high[0,last - 1])
let pulses_slow = mean(rises)*length(rises)
echo "pulses_slow = $&pulses_slow"
destroy all

* Find the trip points on a 1 ms rise and fall
* Take the trips from a ramp ten times slower than the read ramp. The 290 um detector stack takes
* microseconds to settle its channel charge, so the 100 us ramp shows a rising trip about 60 mV late
* and a falling trip early, which would overstate the hysteresis.
alter @vin[pwl] = [ 0 0 1m $&vdd_cs 1.1m $&vdd_cs 2.1m 0.5 ]
tran 100n 2.1m 0 100n
let half = 0.5*v(vin) + (0.3 - 0.5*v(vin))*(v(vin) lt 0.6)
meas tran trip_rise_v find v(vin) when v(pok)=half rise=1
meas tran trip_fall_v find v(vin) when v(pok)=half fall=1
let hysteresis_mv = 1000*(trip_rise_v - trip_fall_v)
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
