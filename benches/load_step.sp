DIOTRA load step
.include $ROOT/cells/diotra.spice

vin vin 0 {vdd}
iload vout 0 pwl(0 0.1m 20u 0.1m 21u 10m 40u 10m 41u 0.1m)
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut vin 0 vout tref tclk dec hi lo lo lo lo hi lo diotra_analog


.save v(vout)
.tran 20n 60u

.control
run
wrdata vout.txt v(vout)
.endc
.end
