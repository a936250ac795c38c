DIOTRA trim search at 1 mA
.include $ROOT/cells/diotra.spice

* supply and load
vin vin 0 {vdd}
iload vout 0 1m
cload vout 0 200p $ the core's own decoupling

* tester reference through its 1 kohm
vtref tref_src 0 1.2
rtref tref_src tref 1k

* tester clock, reset and start, each through a source impedance
vclk tclk_src 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
rclk tclk_src tclk 100
vrst rst_src 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0 3u 0 3.01u {vdd})
rrst rst_src rst_n 1k
* TRIM stays high past DONE, so a restart would show in the final code.
* It must still be low on the falling edge at 12 us, the first after the reset synchroniser
* releases the logic (8 us), or the logic takes it for a TRIM held high through reset.
vtrim trim_src 0 pwl(0 0 15u 0 15.01u {vdd})
rtrim trim_src trim 1k

xdut vin 0 vout tref tclk rst_n trim code4 code3 code2 code1 code0 done diotra

.csparam vdd_cs={vdd}
.save v(vout) v(tref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 10n 52u

.control
run
* Write the search for the datasheet plot, ahead of the measures that reuse node names
wrdata trim.txt v(vout) v(tref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
meas tran vout_untrimmed avg v(vout) from=6u to=7.9u
meas tran vout avg v(vout) from=48u to=52u
meas tran done_v find v(done) at=51.9u
meas tran b4 find v(code4) at=51.9u
meas tran b3 find v(code3) at=51.9u
meas tran b2 find v(code2) at=51.9u
meas tran b1 find v(code1) at=51.9u
meas tran b0 find v(code0) at=51.9u
let half_vdd = 0.5 * vdd_cs
let code = 16*(b4 gt half_vdd) + 8*(b3 gt half_vdd) + 4*(b2 gt half_vdd) + 2*(b1 gt half_vdd) + (b0 gt half_vdd)
let done = done_v gt half_vdd
echo "code = $&code"
echo "done = $&done"

* fail the output figure when the search never finished
if done lt 0.5
  echo "vout = 0"
end
.endc
.end
