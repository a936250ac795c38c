DIOTRA current limit knee and short, amplifier and pass device alone
.csparam vdd_cs={vdd}

* supply, references and the amplifier's bias
vin vin 0 1.62
vref vref 0 0.6
vret vret 0 0.45
ibias ibn 0 1u
vreti reti 0 0

* amplifier and pass device, the ladder as its mid-code resistance split at the tap
xea vin 0 fb vref vret gate vout ibn isns reti ea
xpass vin 0 gate vout vout dtop dbot isns reti pass
rtree_top dtop fb 6.72k
rtree_bottom fb dbot 6.72k
cw_gate gate 0 30f $ estimated wire load, as in diotra_analog
cw_fb fb 0 30f $ estimated wire load, as in diotra_analog
cw_vout vout 0 300f $ estimated wire load, as in diotra_analog

* DC load, and 1 ohm to VSS that the short cases switch in
iload vout 0 1m
rshort vout sink 1g
vsink sink 0 0

.options klu
.control
* Knee at 1.62 V: the load at which the output has fallen 0.5% below its value at 1 mA.
* Short: the current through 1 ohm at each end of the supply range.
foreach temperature -40 27 85
  option temp=$temperature
  alter vin dc=1.62
  alter rshort r=1g
  dc iload 1m 30m 0.25m
  let drop = (v(vout)[0] - v(vout)) / v(vout)[0]
  meas dc knee when drop=0.005 cross=1
  let knee_ma = 1e3*knee
  set knee_found = "$&knee_ma"
  alter rshort r=1
  alter iload dc=0
  foreach supply 1.62 1.98
    alter vin dc=$supply
    op
    let short_ma = 1e3*i(vsink)
    echo "case $temperature C $supply V: knee $knee_found mA at 1.62 V, short $&short_ma mA"
  end
  alter iload dc=1m
end
.endc
.end
