DIOTRA start-up with 10 mA
.include $ROOT/cells/diotra.spice
.param vstart=0
.csparam vdd_cs={vdd}

* supply ramp over 10 us, 120 ohm load
vin vin 0 pwl(0 {vstart} 10u {vdd})
rload vout 0 120
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
xdut vin 0 vout tref tclk dec vin 0 0 0 0 vin diotra_analog


* running state for the DC solution
.nodeset v(vout)=1.2 v(xdut.vref)=0.6 v(xdut.xref.ng)=0.55 v(xdut.xref.pg)=0.75 v(xdut.xref.r)=0.065 v(xdut.xref.a2)=0.71 v(xdut.xref.x2)=0.17 v(xdut.xref.raw)=0.75 v(xdut.xref.s)=0

.save v(vout) v(xdut.vref) v(xdut.xea.sud)

.control
* final values from DC at full supply
alterparam vstart=$&vdd_cs
reset
op
wrdata final_vout.txt v(vout)
wrdata final_vref.txt v(xdut.vref)
wrdata final_startup.txt v(xdut.xea.sud)

* ramp from zero
alterparam vstart=0
reset
tran 5n 30u
wrdata vout.txt v(vout)
.endc
.end
