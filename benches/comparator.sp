* Trim comparator offset and decision time

.include $ROOT/cells/comparator.spice

.param vref=1.2
.param dfirst=0
.param dsecond=0

* Supply
vsup vin 0 {vdd}

* Tester reference
vtref tref 0 {vref}
rtref tref inn 1k $ tester's own source impedance, outside the IP

* Output node under test
* The level steps from dfirst to dsecond just before the second clock edge and back before the third,
* where it stays for the fourth.
vout vsrc 0 pulse({vref+dfirst} {vref+dsecond} 4.5u 10n 10n 4u 100u)
rout vsrc inp 100 $ bench source resistance
cout inp 0 200p $ core's decoupling on the output node

* Wire loads
cwinp inp 0 20f $ estimated wire load
cwinn inn 0 20f $ estimated wire load
cwclk clk 0 10f $ estimated wire load
cwdec dec 0 10f $ estimated wire load

* Tester clock
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 1.998u 4u)
rclk clksrc clk 50 $ tester's clock source impedance

xdut vin 0 inp inn clk dec comparator

* Logic input on dec
xldn decb dec 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ gate input of a small standard cell
xldp decb dec vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate input of a small standard cell
adec [dec] [dec_d] dec_bridge
.model dec_bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

.control
set lo = -0.03
set hi = 0.03

* Search the trip point, one decision per run
repeat 12
  let mid = ($lo + $hi)/2
  set trial = "$&mid"
  alterparam dfirst = $trial
  alterparam dsecond = $trial
  reset
  tran 5n 1.5u
  let level = v(dec)[length(v(dec))-1]
  let vhalf = v(vin)[0]/2
  if level > vhalf
    set hi = $trial
  else
    set lo = $trial
  end
  destroy all
end
let offset = ($lo + $hi)/2
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"

* Void the offset when the search ran into either end, because a dead comparator lands there
let low_end = $lo
let high_end = $hi
if low_end lt -0.0299
  echo "offset_mv = failed"
end
if high_end gt 0.0299
  echo "offset_mv = failed"
end

* Decide at 0.5 mV either side of the trip point
let above = offset + 0.5m
let below = offset - 0.5m
set above = "$&above"
set below = "$&below"
alterparam dfirst = $above
alterparam dsecond = $below
reset
tran 1n 14u
let vhalf = v(vin)[0]/2
set vhalf = "$&vhalf"
meas tran tclk2 when v(clk)=$vhalf rise=2 > /dev/null
meas tran tclk3 when v(clk)=$vhalf rise=3 > /dev/null
meas tran tfall when v(dec)=$vhalf fall=1 td=4.9u > /dev/null
meas tran trise when v(dec)=$vhalf rise=1 td=8.9u > /dev/null
let fall_ns = 1e9*(tfall - tclk2)
let rise_ns = 1e9*(trise - tclk3)
let delay_ns = fall_ns
if rise_ns > fall_ns
  let delay_ns = rise_ns
end
echo "delay_ns = $&delay_ns"

* Check the three decisions at the end of each phase
meas tran dec_first find v(dec) at=4.9u > /dev/null
meas tran dec_second find v(dec) at=8.9u > /dev/null
meas tran dec_third find v(dec) at=9.9u > /dev/null
let overdrive_ok = (dec_first gt vhalf) * (dec_second lt vhalf) * (dec_third gt vhalf)
echo "overdrive_ok = $&overdrive_ok"
if overdrive_ok lt 0.5
  echo "offset_mv = failed"
end

* Count dec transitions after the first decision, two if the repeated last decision leaves no glitch
let high = v(dec) gt vhalf
let last = length(high) - 1
let steps = abs(high[1,last] - high[0,last - 1]) * (time[1,last] gt 4.5u)
let dec_toggles = mean(steps)*last
echo "dec_toggles = $&dec_toggles"

* Average the supply current with the clock stopped high, then low
meas tran ihigh avg i(vsup) from=2.5u to=2.95u > /dev/null
meas tran ilow avg i(vsup) from=4u to=4.45u > /dev/null
let istop_high_na = -1e9*ihigh
let istop_low_na = -1e9*ilow
echo "istop_high_na = $&istop_high_na"
echo "istop_low_na = $&istop_low_na"
.endc

.end
