* DIOTRA top level

* analog core
.subckt diotra_analog vin vss vout tref tclk dec code4 code3 code2 code1 code0 half reti
xref vin vss vref vret ibn ref
xea vin vss fb vref vret gate vout ibn isns reti ea
xpass vin vss gate vout vout dtop dbot isns reti pass
xladder vin vss dtop dbot fb code4 code3 code2 code1 code0 half ladder
xcomp vin vss vout tref tclk dec comparator

* estimated wire loads
cw_gate gate vss 30f $ estimated wire load, gate route from ea to pass
cw_fb fb vss 30f $ estimated wire load, tree root to the input pair
cw_vref vref vss 50f $ estimated wire load, reference to the amplifier
cw_vret vret vss 50f $ estimated wire load, retention tap to the amplifier
cw_vout vout vss 300f $ estimated wire load, output bus
.ends diotra_analog

* IP without its fuse links
* A bench of a programmed part instantiates this with its own links on f5 to f0.
.subckt diotra_body vin vss vout tref tclk rst_n trim pgm mrg ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0
xcore vin vss vout tref tclk dec code4 code3 code2 code1 code0 half reti diotra_analog

* fuse read path
xpor vin vss pok rd rdone por
xefuse vin vss rd pok mrg pg5 pg4 pg3 pg2 pg1 pg0 f5 f4 f3 f2 f1 f0 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 efuse
cw_rd rd vss 50f $ estimated wire load, timer to the six sense latches
cw_pok pok vss 30f $ estimated wire load, detector to the program gates and the logic

* logic inputs
* The clock bridge has one threshold, because a pass through the unknown state
* between two thresholds counts in Verilog as two falling edges.
aclk [tclk] [d_clk] clock_in
.model clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ain [rst_n trim pgm ret dec] [d_rst_n d_trim d_pgm d_ret d_above] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* The read path switches while VIN is still between 1.0 and 1.5 V, where a threshold
* set as a share of the full supply would read its VIN-level outputs as unknown.
* One fixed threshold of 0.5 V reads them as the VIN-powered gates of the logic do.
aread [pok rdone fuse5 fuse4 fuse3 fuse2 fuse1 fuse0] [d_pok d_rdone d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] read_in
.model read_in adc_bridge in_low=0.5 in_high=0.5

* control logic
actl [d_clk d_rst_n d_pok d_rdone d_trim d_pgm d_ret d_above d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_done d_pg5 d_pg4 d_pg3 d_pg2 d_pg1 d_pg0 d_reti] control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/diotra_ctl"]

* logic outputs, with real edges
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_done d_pg5 d_pg4 d_pg3 d_pg2 d_pg1 d_pg0 d_reti]
+ [code4 code3 code2 code1 code0 half done pg5 pg4 pg3 pg2 pg1 pg0 reti] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends diotra_body

* IP with its intact fuse links
.subckt diotra vin vss vout tref tclk rst_n trim pgm mrg ret code4 code3 code2 code1 code0 done
xbody vin vss vout tref tclk rst_n trim pgm mrg ret code4 code3 code2 code1 code0 done f5 f4 f3 f2 f1 f0 diotra_body
xlinks vin f5 f4 f3 f2 f1 f0 fuse_links
.ends diotra
