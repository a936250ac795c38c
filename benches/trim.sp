DIOTRA trim search at 1 mA
.include $ROOT/cells/diotra.spice

* supply ramp, so that the fuse read path powers up as on the tester
vin vin 0 pwl(0 0 10u {vdd})

* The 1 mA load is switched on once VIN is up, because an ideal sink on the
* unpowered output would drive it tens of volts below ground.
iload vout 0 pwl(0 0 12u 0 13u 1m)
cload vout 0 200p $ the core's own decoupling

* tester reference through its 1 kohm
vtref tref_src 0 1.2
rtref tref_src tref 1k

* tester clock and start, each through a source impedance
* RST_N stays high, so pok alone resets the logic at power-up. Its release passes the
* synchroniser on the falling edges at 12 and 16 us, and TRIM must still be low on the
* first edge after that (20 us), or the logic takes it for a TRIM held high through reset.
* TRIM stays high past DONE, so a restart would show in the final code.
vclk tclk_src 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)
rclk tclk_src tclk 100
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vtrim trim_src 0 pwl(0 0 23u 0 23.01u {vdd})
rtrim trim_src trim 1k

* unprogrammed part, program and margin pins low
xdut vin 0 vout tref tclk rst_n trim 0 0 0 code4 code3 code2 code1 code0 done diotra

.csparam vdd_cs={vdd}
.save v(vout) v(tref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 100n 60u

.control
run
* Write the search for the datasheet plot, ahead of the measures that reuse node names
wrdata trim.txt v(vout) v(tref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
meas tran vout_untrimmed avg v(vout) from=20u to=23.9u
meas tran vout avg v(vout) from=56u to=60u
meas tran done_v find v(done) at=59.9u
meas tran b4 find v(code4) at=59.9u
meas tran b3 find v(code3) at=59.9u
meas tran b2 find v(code2) at=59.9u
meas tran b1 find v(code1) at=59.9u
meas tran b0 find v(code0) at=59.9u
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
