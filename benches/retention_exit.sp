DIOTRA retention entry and exit at 1 mA
.include $ROOT/cells/diotra.spice
.include $ROOT/benches/programmed_links.spice
.csparam vdd_cs={vdd}

* supply ramp, 1 mA switched on once VIN is up
vin vin 0 pwl(0 0 10u {vdd})
iload vout 0 pwl(0 0 12u 0 13u 1m)
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2

* RET from the always-on domain through 1 kohm, high from 16 to 30 us
vret ret_src 0 pwl(0 0 16u 0 16.01u {vdd} 30u {vdd} 30.01u 0)
rret ret_src ret 1k

* trimmed part, trim clock stopped, RST_N high, program and margin pins low
xdut vin 0 vout tref 0 vin 0 0 0 ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0 diotra_body
xlinks vin f5 f4 f3 f2 f1 f0 links_code18

* The final value comes from a DC solution of the analog core in the normal mode
* with the fused code forced on the ladder.
vfinal vfinal 0 {vdd}
iload_final vout_final 0 1m
cload_final vout_final 0 200p
xfinal vfinal 0 vout_final tref 0 dec_final vfinal 0 0 vfinal 0 vfinal 0 diotra_analog

* running state for the DC solution
.nodeset v(vout_final)=1.2 v(xfinal.vref)=0.6 v(xfinal.xref.ng)=0.55 v(xfinal.xref.pg)=0.75 v(xfinal.xref.r)=0.065 v(xfinal.xref.a2)=0.71 v(xfinal.xref.x2)=0.17 v(xfinal.xref.raw)=0.75 v(xfinal.xref.s)=0

.save v(vout) v(vout_final) v(xdut.reti) v(xdut.xcore.xea.sud) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* The logic's simulation runs once in a session, so the final value is the DC
* solution of the forced copy at time zero of the transient.
tran 50n 45u
wrdata vout.txt v(vout)
wrdata mode.txt v(vout) v(xdut.reti) v(xdut.xcore.xea.sud)

* retention level, and whether reti followed RET
meas tran retention_v avg v(vout) from=28u to=30u
meas tran reti_on find v(xdut.reti) at=29.9u
meas tran reti_off find v(xdut.reti) at=44.9u
meas tran detector_max max v(xdut.xcore.xea.sud) from=30u to=45u
let half_vdd = 0.5 * vdd_cs
let entered = (reti_on gt half_vdd) * (reti_off lt half_vdd)
echo "entered = $&entered"

* the code on the pins, which must be the fused 18
let last = length(v(vout)) - 1
let code = 16*(v(code4)[last] gt half_vdd) + 8*(v(code3)[last] gt half_vdd) + 4*(v(code2)[last] gt half_vdd) + 2*(v(code1)[last] gt half_vdd) + (v(code0)[last] gt half_vdd)
echo "code = $&code"

* write the DC value, the code and the mode from a plot of their own, so each table holds one row
let vout_dc = v(vout_final)[0]
set vout_found = "$&vout_dc"
set code_found = "$&code"
set entered_found = "$&entered"
setplot new
let vout = $vout_found
let code = $code_found
let entered = $entered_found
wrdata final_vout.txt vout
wrdata final_code.txt code
wrdata final_entered.txt entered
.endc
.end
