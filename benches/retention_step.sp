DIOTRA load step in retention
.include $ROOT/cells/diotra.spice
.include $ROOT/benches/programmed_links.spice
.csparam vdd_cs={vdd}

* supply ramp, 10 uA switched on once VIN is up, then 0.01 to 1 mA in 1 us
vin vin 0 pwl(0 0 10u {vdd})
iload vout 0 pwl(0 0 12u 0 13u 10u 36u 10u 37u 1m)
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2

* RET from the always-on domain through 1 kohm, high from 16 us
vret ret_src 0 pwl(0 0 16u 0 16.01u {vdd})
rret ret_src ret 1k

* trimmed part, trim clock stopped
xdut vin 0 vout tref 0 vin 0 0 0 ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0 diotra_body
xlinks vin f5 f4 f3 f2 f1 f0 links_code18

.save v(vout) v(xdut.reti)

.control
tran 50n 47u
wrdata vout.txt v(vout)

* the mode during the step, which must be retention
meas tran reti_v find v(xdut.reti) at=35.9u
meas tran retention_v avg v(vout) from=34u to=36u
let entered = (reti_v gt 0.5 * vdd_cs) * (retention_v lt 1.0)
set entered_found = "$&entered"
setplot new
let entered = $entered_found
wrdata final_entered.txt entered
.endc
.end
