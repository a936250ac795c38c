DIOTRA quiescent current by block
.include $ROOT/cells/diotra.spice
.param retention=0

* one supply source a block, so each block's current can be read
vin vin 0 {vdd}
vin_ref vin_ref vin 0
vin_ea vin_ea vin 0
vin_pass vin_pass vin 0
vin_ladder vin_ladder vin 0
vin_comp vin_comp vin 0
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vret reti 0 {retention * vdd}

* The mode is set on reti of the analog core here, because an operating point cannot
* run the logic. retention_iq enters the mode through the RET pin.
xref vin_ref 0 vref vret ibn ref
xea vin_ea 0 fb vref vret gate vout ibn isns reti ea
xpass vin_pass 0 gate vout vout dtop dbot isns reti pass
xladder vin_ladder 0 dtop dbot fb vin 0 0 0 0 vin ladder
xcomp vin_comp 0 vout tref 0 dec comparator
cw_gate gate 0 30f $ estimated wire load, as in diotra_analog
cw_fb fb 0 30f $ estimated wire load, as in diotra_analog
cw_vref vref 0 50f $ estimated wire load, as in diotra_analog
cw_vret vret 0 50f $ estimated wire load, as in diotra_analog
cw_vout vout 0 300f $ estimated wire load, as in diotra_analog

* running state
.nodeset v(vout)=1.2 v(vref)=0.6 v(xref.ng)=0.55 v(xref.pg)=0.75 v(xref.r)=0.065 v(xref.a2)=0.71 v(xref.x2)=0.17 v(xref.raw)=0.75 v(xref.s)=0

.control
op
let ref_ua = -i(vin_ref)*1e6
let ea_ua = -i(vin_ea)*1e6
let pass_ua = -i(vin_pass)*1e6
let ladder_ua = -i(vin_ladder)*1e6
let comparator_ua = -i(vin_comp)*1e6
let vout_v = v(vout)
echo "normal_ref_ua = $&ref_ua"
echo "normal_ea_ua = $&ea_ua"
echo "normal_pass_ua = $&pass_ua"
echo "normal_ladder_ua = $&ladder_ua"
echo "normal_comparator_ua = $&comparator_ua"
echo "normal_vout_v = $&vout_v"
alterparam retention=1
reset
op
let ref_ua = -i(vin_ref)*1e6
let ea_ua = -i(vin_ea)*1e6
let pass_ua = -i(vin_pass)*1e6
let ladder_ua = -i(vin_ladder)*1e6
let comparator_ua = -i(vin_comp)*1e6
let vout_v = v(vout)
echo "retention_ref_ua = $&ref_ua"
echo "retention_ea_ua = $&ea_ua"
echo "retention_pass_ua = $&pass_ua"
echo "retention_ladder_ua = $&ladder_ua"
echo "retention_comparator_ua = $&comparator_ua"
echo "retention_vout_v = $&vout_v"
.endc
.end
