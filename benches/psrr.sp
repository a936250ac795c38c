DIOTRA supply rejection
.include $ROOT/cells/diotra.spice
.param iload=1e-2

vin vin 0 dc {vdd} ac 1
iload vout 0 {iload}
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
vhi hi 0 {vdd}
vlo lo 0 0

xdut vin 0 vout tref tclk dec hi lo lo lo lo hi lo diotra_analog


.control
op
ac dec 20 100 10meg
let vout_ratio = v(vout)/v(vin)
let vref_ratio = v(xdut.vref)/v(vin)
wrdata vout.txt vout_ratio
wrdata vref.txt vref_ratio
.endc
.end
