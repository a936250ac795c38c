DIOTRA output over the rated load at the ends of the supply and temperature ranges
.include $ROOT/cells/diotra.spice

* analog core with its code bits and HALF driven from VIN-level sources
vin vin 0 1.8
iload vout 0 1m
cload vout 0 200p $ the core's own decoupling
vtref tref 0 1.2
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vhalf half 0 0
xdut vin 0 vout tref 0 dec code4 code3 code2 code1 code0 half 0 diotra_analog

* KLU solves the extracted core's operating points about a third faster, to the same digits
.options klu

* running state
.nodeset v(vout)=1.2 v(xdut.vref)=0.6 v(xdut.xref.ng)=0.55 v(xdut.xref.pg)=0.75 v(xdut.xref.r)=0.065 v(xdut.xref.a2)=0.71 v(xdut.xref.x2)=0.17 v(xdut.xref.raw)=0.75 v(xdut.xref.s)=0

.control
* Find the code by the search's own rule at 27 C, 1.8 V and 1 mA: with HALF low, each
* bit from the top is kept while the trial output at tap 2 x code stays at or above 1.2 V.
option temp=27
foreach bit 4 3 2 1 0
  alter vc$bit dc=1.8
  op
  if v(vout) ge 1.2
    set b$bit = 1
  else
    set b$bit = 0
    alter vc$bit dc=0
  end
end
let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
echo "code = $&code"

* Step the load from 10 to 0.1 mA at each end of the supply and temperature ranges,
* with HALF high and the code bits at the supply's level. The limiter's knee would show
* first at 10 mA, and the lightest load gives the highest output.
set lowest = 10
set highest = 0
foreach supply 1.62 1.98
  alter vin dc=$supply
  alter vhalf dc=$supply
  let level = $supply * $b4
  alter vc4 dc=$&level
  let level = $supply * $b3
  alter vc3 dc=$&level
  let level = $supply * $b2
  alter vc2 dc=$&level
  let level = $supply * $b1
  alter vc1 dc=$&level
  let level = $supply * $b0
  alter vc0 dc=$&level
  foreach temperature -40 85
    option temp=$temperature
    dc iload 10m 0.1m -4.95m
    let low = vecmin(v(vout))
    let high = vecmax(v(vout))
    let at10 = v(vout)[0]
    echo "case $temperature C $supply V: $&low to $&high V, $&at10 V at 10 mA"
    if low lt $lowest
      set lowest = "$&low"
    end
    if high gt $highest
      set highest = "$&high"
    end
  end
end
echo "vout_min = $lowest"
echo "vout_max = $highest"
.endc
.end
