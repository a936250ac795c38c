DIOTRA start-up with 10 mA
.include $ROOT/cells/diotra.spice
.csparam vdd_cs={vdd}

* supply ramp over 10 us, 120 ohm load
vin vin 0 pwl(0 0 10u {vdd})
rload vout 0 120
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2

* unprogrammed part, trim clock stopped, so it starts on the reset code
xdut vin 0 vout tref 0 vin 0 0 0 0 code4 code3 code2 code1 code0 done diotra

* The final values come from a DC solution of the same analog core at full supply with
* the reset code forced on the ladder, not from the latches of the read path.
vfinal vfinal 0 {vdd}
rload_final vout_final 0 120
cload_final vout_final 0 200p
xfinal vfinal 0 vout_final tref 0 dec_final vfinal 0 0 0 0 vfinal 0 diotra_analog

* running state for the DC solution
.nodeset v(vout_final)=1.2 v(xfinal.vref)=0.6 v(xfinal.xref.ng)=0.55 v(xfinal.xref.pg)=0.75 v(xfinal.xref.r)=0.065 v(xfinal.xref.a2)=0.71 v(xfinal.xref.x2)=0.17 v(xfinal.xref.raw)=0.75 v(xfinal.xref.s)=0

.save v(vout) v(vout_final) v(xfinal.vref) v(xfinal.xea.sud) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* Ramp from zero. The logic's simulation runs once in a session, so the final values
* are not a separate op: they are the DC solution of the forced copy at time zero.
tran 50n 30u
wrdata vout.txt v(vout)

* the code on the pins at the end, which must be the reset code 16
let half_vdd = 0.5 * vdd_cs
let last = length(v(vout)) - 1
let code = 16*(v(code4)[last] gt half_vdd) + 8*(v(code3)[last] gt half_vdd) + 4*(v(code2)[last] gt half_vdd) + 2*(v(code1)[last] gt half_vdd) + (v(code0)[last] gt half_vdd)
echo "code = $&code"

* write the DC values and the code from a plot of their own, so each table holds one row
let vout_dc = v(vout_final)[0]
let vref_dc = v(xfinal.vref)[0]
let startup_dc = v(xfinal.xea.sud)[0]
set code_found = "$&code"
set vout_found = "$&vout_dc"
set vref_found = "$&vref_dc"
set startup_found = "$&startup_dc"
setplot new
let code = $code_found
let vout = $vout_found
let vref = $vref_found
let startup = $startup_found
wrdata final_code.txt code
wrdata final_vout.txt vout
wrdata final_vref.txt vref
wrdata final_startup.txt startup
.endc
.end
