Reference temperature sweep and supply rejection

.include $ROOT/cells/ref.spice

vsup vin 0 dc {vdd} ac 1
xref vin 0 vref vret ibn ref

* Error amplifier bias diode on ibn
vibn ibnload ibn 0
xload ibnload ibnload vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ amplifier bias diode

* Load on vref
cwire vref 0 50f $ estimated wire load
cpair vref 0 0.3p $ amplifier input pair gates

.control
* Measure at the corner temperature
op
let vref_v = v(vref)
let iref_ua = -i(vsup)*1e6
let ibn_ua = i(vibn)*1e6
echo "vref_v = $&vref_v"
echo "iref_ua = $&iref_ua"
echo "ibn_ua = $&ibn_ua"

* Reject the supply at 10 kHz
ac lin 1 10k 10k
let psrr_ref_db = -db(v(vref))
echo "psrr_ref_db = $&psrr_ref_db"

* Sweep temperature
dc temp -40 85 5
let vref_min = vecmin(v(vref))
let vref_max = vecmax(v(vref))
let vref_mean = mean(v(vref))
let drift_ppm = (vref_max - vref_min)/(vref_mean*125)*1e6
echo "vref_min = $&vref_min"
echo "vref_max = $&vref_max"
echo "drift_ppm = $&drift_ppm"
.endc

.end
