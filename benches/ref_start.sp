DIOTRA reference start-up
.include $ROOT/cells/diotra.spice
.param vstart=0 tramp=10u
.csparam vdd_cs={vdd}

vin vin 0 pwl(0 {vstart} {tramp} {vdd})
iload vout 0 1m
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
xdut vin 0 vout tref tclk dec vin 0 0 0 0 vin 0 diotra_analog


* running state for the DC solution
.nodeset v(vout)=1.2 v(xdut.vref)=0.6 v(xdut.xref.ng)=0.55 v(xdut.xref.pg)=0.75 v(xdut.xref.r)=0.065 v(xdut.xref.a2)=0.71 v(xdut.xref.x2)=0.17 v(xdut.xref.raw)=0.75 v(xdut.xref.s)=0

.save v(xdut.vref) v(vout) v(xdut.xref.s)

.control
* final values from DC at full supply
alterparam vstart=$&vdd_cs
reset
op
wrdata final_vref.txt v(xdut.vref)
wrdata final_vout.txt v(vout)
wrdata final_detect.txt v(xdut.xref.s)

* fast ramp
alterparam vstart=0
alterparam tramp=10u
reset
tran 50n 30u
wrdata fast.txt v(xdut.vref)

* slow ramp
alterparam tramp=1m
reset
tran 500n 1.02m
wrdata slow.txt v(xdut.vref)
.endc
.end
