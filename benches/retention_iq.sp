DIOTRA quiescent current in retention
.include $ROOT/cells/diotra.spice
.include $ROOT/benches/programmed_links.spice
.csparam vdd_cs={vdd}

* supply ramp, so that the fuse read runs and its latches settle as in the field
vin vin 0 pwl(0 0 10u {vdd})
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2

* RET from the always-on domain through 1 kohm, high from 16 us
vret ret_src 0 pwl(0 0 16u 0 16.01u {vdd})
rret ret_src ret 1k

* trimmed part, no load, trim clock stopped low
xdut vin 0 vout tref 0 vin 0 0 0 ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0 diotra_body
xlinks vin f5 f4 f3 f2 f1 f0 links_code18

.save v(vout) i(vin) v(xdut.reti)
.tran 100n 130u

.control
run
meas tran iin avg i(vin) from=100u to=130u
meas tran retention_v avg v(vout) from=100u to=130u
meas tran reti_v find v(xdut.reti) at=129u
let iq_ua = -iin*1e6
let entered = reti_v gt 0.5 * vdd_cs
echo "entered = $&entered"

* fail the figure when the part never entered retention
if entered lt 0.5
  let iq_ua = 1000
end
echo "iq_ua = $&iq_ua"
.endc
.end
