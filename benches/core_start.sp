DIOTRA drawn reference start-up
.include $ROOT/cells/ref.spice
.param vstart=0 tramp=10u
.csparam vdd_cs={vdd}

* supply ramp
vin vin 0 pwl(0 {vstart} {tramp} {vdd})
xref vin 0 vref vret ibn ref

* amplifier bias diode and the mirror gates on ibn
xmpb ibn ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpf 0 ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpf2 0 ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsut 0 ibn vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbh 0 ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier input gates on vref
* Their channels are held at vin, where the tails sit until the amplifier's bias is up, which gives the full gate capacitance.
xmi2 vin vref vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmsb vin vref vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
cw_vref vref 0 50f $ estimated wire load, reference to the amplifier

* running state for the DC solution, labelled nets only
.nodeset v(vref)=0.6 v(ibn)=0.7 v(xref.ng)=0.55 v(xref.pg)=0.75 v(xref.r)=0.065 v(xref.a2)=0.71 v(xref.x2)=0.17 v(xref.raw)=0.75 v(xref.s)=0

.save v(vref) v(xref.s)

.control
* final values from DC at full supply
alterparam vstart=$&vdd_cs
reset
op
wrdata final_vref.txt v(vref)
wrdata final_detect.txt v(xref.s)

* fast ramp
alterparam vstart=0
alterparam tramp=10u
reset
tran 5n 30u
wrdata fast.txt v(vref)

* slow ramp
alterparam tramp=1m
reset
tran 50n 1.02m
wrdata slow.txt v(vref)
.endc
.end
