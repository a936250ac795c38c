* Behavioural comparator with a set offset
* Stands in for the transistor comparator when the offset bench is tested, so
* the search has a known answer: dec rises when v(inp) - v(inn) exceeds offset.

.subckt comparator vin vss inp inn clk dec
aclk [clk] [clk_d] clock_in
.model clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
adiff [%vd(inp inn)] [above_d] difference
.model difference adc_bridge in_low={offset} in_high={offset}
aflop above_d clk_d NULL NULL dec_d NULL flop
.model flop d_dff
aout [dec_d] [dec] level_out
.model level_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends comparator
