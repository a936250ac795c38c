DIOTRA output shorted through 1 ohm and released
.include $ROOT/cells/diotra.spice
.include $ROOT/benches/programmed_links.spice
.csparam vdd_cs={vdd}
.csparam retention_cs={retention}
.param retention=0

* supply ramp, 1 mA switched on once VIN is up
vin vin 0 pwl(0 0 10u {vdd})
iload vout 0 pwl(0 0 12u 0 13u 1m)
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2

* RET from the always-on domain through 1 kohm, high from 16 us in the retention run
vret ret_src 0 pwl(0 0 16u 0 16.01u {retention*vdd})
rret ret_src ret 1k

* trimmed part, trim clock stopped, RST_N high, program and margin pins low
xdut vin 0 vout tref 0 vin 0 0 0 ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0 diotra_body
xlinks vin f5 f4 f3 f2 f1 f0 links_code18

* 1 ohm from VOUT to VSS from 30 to 40 us
vshort short 0 pwl(0 0 30u 0 30.01u {vdd} 40u {vdd} 40.01u 0)
sshort vout sink short 0 short_switch
vsink sink 0 0
.model short_switch sw vt={0.5*vdd} vh=0 ron=1 roff=1g

* The final value comes from a DC solution of the analog core in the same mode with
* the fused code forced on the ladder.
vfinal vfinal 0 {vdd}
vreti_final reti_final 0 {retention*vdd}
iload_final vout_final 0 1m
cload_final vout_final 0 200p
xfinal vfinal 0 vout_final tref 0 dec_final vfinal 0 0 vfinal 0 vfinal reti_final diotra_analog

* running state for the DC solutions
.nodeset v(vout_final)={1.2 - 0.3*retention} v(xfinal.vref)=0.6 v(xfinal.xref.ng)=0.55 v(xfinal.xref.pg)=0.75 v(xfinal.xref.r)=0.065 v(xfinal.xref.a2)=0.71 v(xfinal.xref.x2)=0.17 v(xfinal.xref.raw)=0.75 v(xfinal.xref.s)=0

.save v(vout) i(vsink) v(vout_final) v(xdut.reti)

.control
* The logic's simulation runs once in a session, so the DC values are those of the
* forced copies at time zero of the transient.
tran 50n 52u
wrdata vout.txt v(vout)
wrdata short.txt i(vsink) v(vout)

* current at the end of the short and its swing over the last 2 us
meas tran short_end find i(vsink) at=39.9u
meas tran short_max max i(vsink) from=37.9u to=39.9u
meas tran short_min min i(vsink) from=37.9u to=39.9u
let short_ma = 1e3*short_end
let short_pp_ma = 1e3*(short_max - short_min)
echo "short_ma = $&short_ma"
echo "short_pp_ma = $&short_pp_ma"

* the mode through the run, which must follow RET
meas tran reti_v find v(xdut.reti) at=29.9u
let half_vdd = 0.5 * vdd_cs
let entered = (reti_v gt half_vdd) eq (retention_cs gt 0.5)
echo "entered = $&entered"

* write the DC value and the mode from a plot of their own, so each table holds one row
let vout_dc = v(vout_final)[0]
set vout_found = "$&vout_dc"
set entered_found = "$&entered"
setplot new
let vout = $vout_found
let entered = $entered_found
wrdata final_vout.txt vout
wrdata final_entered.txt entered
.endc
.end
