Reference cell start-up on fast and slow supply ramps

.param tramp=10u held=0
.include $ROOT/cells/ref.spice

vsup vin 0 pwl(0 {held*vdd} {tramp} {vdd})
xref vin 0 vref vret ibn ref

* Error amplifier bias diode on ibn
xload ibn ibn vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ amplifier bias diode

* Load on vref
cwire vref 0 50f $ estimated wire load
cpair vref 0 0.3p $ amplifier input pair gates

* Seed the running state for the final value
.nodeset v(xref.ng)=0.55 v(xref.pg)=0.75 v(xref.r)=0.065 v(xref.a2)=0.71 v(xref.x2)=0.17 v(xref.raw)=0.75 v(xref.s)=0

.control
set huge = 1e6

* Solve the running state at full supply
alterparam held=1
reset
op
let vfinal_v = v(vref)
echo "vfinal_v = $&vfinal_v"
let inside = (vfinal_v ge 0.55) and (vfinal_v le 0.65)
set vf = "$&vfinal_v"
set ok = "$&inside"

* Ramp in 10 us
alterparam held=0
alterparam tramp=10u
reset
save v(vref) @m.xref.xmsud.msky130_fd_pr__pfet_01v8[id] @m.xref.xms1.msky130_fd_pr__nfet_01v8[id] @m.xref.xms2.msky130_fd_pr__nfet_01v8[id] @m.xref.xmsx.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 20n

* Take the last time outside 1 %, the run length if it never settles
let bad = abs(v(vref) - $vf) gt 0.01*$vf
let last_bad = vecmax(time*bad)
let fast_us = (last_bad - 10u)*1e6
if fast_us < 0
  let fast_us = 0
end
if $ok = 0
  let fast_us = $huge
end
echo "fast_us = $&fast_us"

* Report what the start-up circuit still draws
let inject = abs(@m.xref.xms1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xms2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xref.xmsx.msky130_fd_pr__nfet_01v8[id])
let detect = abs(@m.xref.xmsud.msky130_fd_pr__pfet_01v8[id])
let n = length(time) - 1
let startup_inject_na = inject[n]*1e9
let startup_leak_na = (inject[n] + detect[n])*1e9
echo "startup_inject_na = $&startup_inject_na"
echo "startup_leak_na = $&startup_leak_na"

* Ramp in 1 ms
alterparam tramp=1m
reset
save v(vref)
tran 100n 1.03m 0 200n
let bad = abs(v(vref) - $vf) gt 0.01*$vf
let last_bad = vecmax(time*bad)
let slow_us = (last_bad - 1m)*1e6
if slow_us < 0
  let slow_us = 0
end
if $ok = 0
  let slow_us = $huge
end
echo "slow_us = $&slow_us"
.endc

.end
