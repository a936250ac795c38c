DIOTRA quiescent current
.include $ROOT/cells/diotra.spice

* no load, trim clock stopped low
vin vin 0 {vdd}
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut vin 0 vout tref tclk dec hi lo lo lo lo hi diotra_analog


.save v(vout) i(vin)
.tran 100n 200u

.control
run
meas tran iin avg i(vin) from=150u to=200u
let iq_ua = -iin*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
