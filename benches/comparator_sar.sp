* Trim comparator with the trim search logic

.include $ROOT/cells/comparator.spice

.param vref=1.2
.param offset=5m
.param slope=0

* Supply
vsup vin 0 {vdd}

* Tester reference
vtref tref 0 {vref}
rtref tref inn 1k $ tester's own source impedance, outside the IP

* Output node under test
* The behavioural source is a bench model of the core output, not part of the IP. With slope at zero
* the level sits at a fixed offset. With a slope it falls with the code like the trimmed output,
* crossing TREF between codes 21 and 22.
bout vsrc 0 v = {vref} + {offset} - {slope}*(v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0) - 21.5*{vdd})/{vdd}
rout vsrc inp 100 $ bench source resistance
cout inp 0 200p $ core's decoupling on the output node

* Wire loads
cwinp inp 0 20f $ estimated wire load
cwinn inn 0 20f $ estimated wire load
cwclk clk 0 10f $ estimated wire load
cwdec dec 0 10f $ estimated wire load

* Tester clock, reset and TRIM
vclk clksrc 0 pulse(0 {vdd} 2u 2n 2n 1.998u 4u)
rclk clksrc clk 50 $ tester's clock source impedance
vrst rst_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 3u 0 3.002u {vdd})
rrst rst_src rst 1k $ tester's source impedance
* The search takes RST_N and TRIM straight from the tester here, without the reset
* synchroniser and the TRIM register of diotra_ctl. TRIM must be low on the falling edge
* at 4 us, the first after RST_N rises, and the search starts on the edge at 16 us.
vtrim trim_src 0 pwl(0 0 15u 0 15.002u {vdd} 19u {vdd} 19.002u 0)
rtrim trim_src trim 1k $ tester's source impedance

xdut vin 0 inp inn clk dec comparator

* Logic input on dec
xldn decb dec 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ gate input of a small standard cell
xldp decb dec vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate input of a small standard cell

* Trim logic in Icarus
* Build it first with iverilog -g2012 -o build/logic/trim_sar rtl/trim_sar.sv (make logic does).
* Inputs and outputs each follow the module's port order, vectors from the MSB down.
* The clock bridge has a single threshold. With a window it passes 1, X, 0 on each falling
* edge, and Icarus counts two negedges.
aclk [clk] [clk_d] clock_in
ain [rst trim dec] [rst_d start_d above_d] logic_in
atrim [clk_d rst_d start_d above_d] [c4 c3 c2 c1 c0 half_d done_d armed_d] trim_logic
aout [c4 c3 c2 c1 c0 half_d done_d] [code4 code3 code2 code1 code0 half done] logic_out
.model clock_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n)
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar"]

.control
* Run once, since the Icarus engine cannot be restarted within one ngspice process
tran 10n 48u

* Read the outputs at the end of the search
let last = length(time) - 1
let vhalf = 0.5*v(vin)[0]
let code = 16*(v(code4)[last] gt vhalf) + 8*(v(code3)[last] gt vhalf) + 4*(v(code2)[last] gt vhalf) + 2*(v(code1)[last] gt vhalf) + (v(code0)[last] gt vhalf)
let finished = v(done)[last] gt vhalf
let halfbit = v(half)[last] gt vhalf
echo "code = $&code"
echo "done = $&finished"
echo "half = $&halfbit"
.endc

.end
