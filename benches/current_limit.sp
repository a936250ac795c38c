DIOTRA current limit, amplifier and pass device alone
.csparam vdd_cs={vdd}

* supply, references and the amplifier's bias
vin vin 0 {vdd}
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

* 1 mA load, then 1 ohm to VSS from 5 us
iload vout 0 1m
cload vout 0 200p $ the core's own decoupling
vshort short 0 pwl(0 0 5u 0 5.01u {vdd})
sshort vout sink short 0 short_switch
vsink sink 0 0
.model short_switch sw vt={0.5*vdd} vh=0 ron=1 roff=1g

.save v(vout) v(gate) i(vsink)
.control
tran 20n 15u
wrdata short.txt i(vsink) v(vout) v(gate)
meas tran vout_settled avg v(vout) from=4u to=5u
meas tran short_end find i(vsink) at=15u
meas tran short_max max i(vsink) from=13u to=15u
meas tran short_min min i(vsink) from=13u to=15u
let short_ma = 1e3*short_end
let short_pp_ma = 1e3*(short_max - short_min)
echo "short_ma = $&short_ma"
echo "short_pp_ma = $&short_pp_ma"
.endc
.end
