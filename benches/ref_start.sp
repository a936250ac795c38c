DIOTRA reference start-up
.include $ROOT/cells/diotra.spice
.param vstart=0 tramp=10u
.csparam vdd_cs={vdd}

vin vin 0 pwl(0 {vstart} {tramp} {vdd})
iload vout 0 1m
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
xdut vin 0 vout tref tclk dec vin 0 0 0 0 vin diotra_analog

* running state for the DC solution
.nodeset v(vout)=1.2 v(xdut.vref)=0.6 v(xdut.gate)=0.8

.save v(xdut.vref) v(vout)

.control
* final values from DC at full supply
alterparam vstart=$&vdd_cs
reset
op
wrdata final_vref.txt v(xdut.vref)
wrdata final_vout.txt v(vout)

* fast ramp
alterparam vstart=0
alterparam tramp=10u
reset
tran 5n 30u
wrdata fast.txt v(xdut.vref)

* slow ramp
alterparam tramp=1m
reset
tran 50n 1.02m
wrdata slow.txt v(xdut.vref)
.endc
.end
