DIOTRA quiescent current
.include $ROOT/cells/diotra.spice

* supply ramp, so that the fuse read runs and its latches settle as in the field
vin vin 0 pwl(0 0 10u {vdd})
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2

* no load, trim clock stopped low, unprogrammed part
xdut vin 0 vout tref 0 vin 0 0 0 0 code4 code3 code2 code1 code0 done diotra

.save v(vout) i(vin)
.tran 100n 200u

.control
run
meas tran iin avg i(vin) from=150u to=200u
let iq_ua = -iin*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
