DIOTRA loop gain
.include $ROOT/cells/diotra.spice
.param iload=1e-2

* supply, load and tester pins at rest
vin vin 0 {vdd}
iload vout 0 {iload}
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vclk tclk 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* the analog core of diotra, wired as in diotra_analog, with the loop broken at the amplifier input
xref vin 0 vref vret ibn ref
xea vin 0 fbx vref vret gate vout ibn isns lo ea
xpass vin 0 gate vout vout dtop dbot isns lo pass
xladder vin 0 dtop dbot fb hi lo lo lo lo hi ladder
xcomp vin 0 vout tref tclk dec comparator
cw_gate gate 0 30f $ estimated wire load, as in diotra_analog
cw_fb fb 0 30f $ estimated wire load, as in diotra_analog
cw_vref vref 0 50f $ estimated wire load, as in diotra_analog
cw_vret vret 0 50f $ estimated wire load, as in diotra_analog
cw_vout vout 0 300f $ estimated wire load, as in diotra_analog


* break: DC closes through the inductor, AC enters through the capacitor
lbreak fb fbx 1t
cbreak fbx inject 1t
vinject inject 0 dc 0 ac 1

.control
op
ac dec 40 10 1g
let loop_gain = -v(fb)/v(fbx)
wrdata loop.txt loop_gain
.endc
.end
