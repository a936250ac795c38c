* DIOTRA top level

* analog core
.subckt diotra_analog vin vss vout tref tclk dec code4 code3 code2 code1 code0 half
xref vin vss vref ibn ref
xea vin vss fb vref gate vout ibn isns ea
xpass vin vss gate vout dtop dbot isns pass
xladder vin vss dtop dbot fb code4 code3 code2 code1 code0 half ladder
xcomp vin vss vout tref tclk dec comparator

* estimated wire loads
cw_gate gate vss 200f $ estimated wire load, pass gate across the 1600 um device
cw_fb fb vss 30f $ estimated wire load, tree root to the input pair
cw_vref vref vss 50f $ estimated wire load, reference to the amplifier
cw_vout vout vss 300f $ estimated wire load, output bus
.ends diotra_analog

* IP with the trim logic
.subckt diotra vin vss vout tref tclk rst_n trim code4 code3 code2 code1 code0 done
xcore vin vss vout tref tclk dec code4 code3 code2 code1 code0 half diotra_analog

* logic inputs
* The clock bridge has one threshold, because a pass through the unknown state
* between two thresholds counts in Verilog as two falling edges.
aclk [tclk] [d_clk] clock_in
.model clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ain [rst_n trim dec] [d_rst_n d_trim d_above] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* trim search
atrim [d_clk d_rst_n d_trim d_above] [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_done] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar"]

* logic outputs, with real edges
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_done] [code4 code3 code2 code1 code0 half done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends diotra
