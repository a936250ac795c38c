DIOTRA fuse read path
.csparam vdd_cs={vdd}

* The sense latches regenerate within a few nanoseconds. The tight truncation-error
* control keeps the steps short across each decision, where ngspice's default could
* step over it and settle a latch on the wrong side.
.options trtol=1

* case settings, changed between runs
.param tramp=10u tdown=1 tfall=5u vlow={vdd} pgv=0 mrgv=0
.param k0=0 k1=0 k2=0 k3=0 k4=0 k5=0

* supply ramp, with a brown-out to vlow when tdown falls inside the run
vin vin 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+tfall} {vlow} {tdown+tfall+10u} {vlow} {tdown+tfall+20u} {vdd})

* power-on detector and read timer
xpor vin 0 pok rd rdone por

* sense latches and program switches
xefuse vin 0 rd pok mrg pg5 pg4 pg3 pg2 pg1 pg0 f5 f4 f3 f2 f1 f0 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 efuse

* loads of the whole IP: wire estimates of the top level and the logic's inputs
cw_rd rd 0 50f $ as in diotra_body
cw_pok pok 0 30f $ as in diotra_body
cl_pok pok 0 5f $ logic input
cl_rdone rdone 0 5f $ logic input
cl_fuse5 fuse5 0 5f $ logic input
cl_fuse4 fuse4 0 5f
cl_fuse3 fuse3 0 5f
cl_fuse2 fuse2 0 5f
cl_fuse1 fuse1 0 5f
cl_fuse0 fuse0 0 5f

* program gates and margin read from the logic and the tester, through 1 kohm with real edges
vpg pg_src 0 pwl(0 0 1n {pgv})
rpg5 pg_src pg5 1k
rpg4 pg_src pg4 1k
rpg3 pg_src pg3 1k
rpg2 pg_src pg2 1k
rpg1 pg_src pg1 1k
rpg0 pg_src pg0 1k
vmrg mrg_src 0 pwl(0 0 1n {mrgv})
rmrg mrg_src mrg 1k

* The six intact links of the IP, each led out on its own node j
xlinks vin j5 j4 j3 j2 j1 j0 fuse_links

* One slot a link, of the kind given by its parameter:
* 0 the IP's own link, 1 that link with two more in series (a poorly formed link),
* 2 a 5 kohm blown link, 3 an open one, 4 a 2 kohm link that only a margin read rejects.
* A blown link replaces the IP's link, which is then left open at its lower end.
.subckt slot vin j f kind=0
xl2 j m2 sky130_fd_pr__res_generic_po w=0.5 l=1.35
xl3 m2 m3 sky130_fd_pr__res_generic_po w=0.5 l=1.35
rj j m3 {kind==0 ? 1e-2 : 1e12}
rm m3 f {kind<=1 ? 1e-2 : 1e12}
rb vin f {kind==2 ? 5k : kind==3 ? 1e9 : kind==4 ? 2k : 1e12}
.ends slot

* slots, each through a sense source for its link current
xs5 vin j5 l5 slot kind={k5}
xs4 vin j4 l4 slot kind={k4}
xs3 vin j3 l3 slot kind={k3}
xs2 vin j2 l2 slot kind={k2}
xs1 vin j1 l1 slot kind={k1}
xs0 vin j0 l0 slot kind={k0}
vs5 l5 f5 0
vs4 l4 f4 0
vs3 l3 f3 0
vs2 l2 f2 0
vs1 l1 f1 0
vs0 l0 f0 0

* Probes against half of VIN, where the logic's gates switch. Below 0.6 V the
* threshold stays at 0.3 V, because there an output left floating at a few tens
* of millivolts can sit above half of VIN and would read as a false edge.
bpokn pokn 0 v=v(pok)-max(0.5*v(vin),0.3)
brdn rdn 0 v=v(rd)-max(0.5*v(vin),0.3)

.save v(vin) v(pokn) v(rdn) v(rdone) v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0) i(vin) i(vs5) i(vs4) i(vs3) i(vs2) i(vs1) i(vs0)

.control
* Cases: two complementary patterns on 10 us and 100 us ramps, a brown-out to
* 0.9 V and back, the program gates driven high through the ramp, a margin read,
* and a rise and fall of 1 ms each for the trip points, which lag a faster ramp.
* The 1 ms case gives the trip points alone.
* A bit must read 1 for kinds 2 and 3, and 0 otherwise.
compose pattern_a values 0 1 2 3 1 2
compose pattern_b values 3 2 1 0 2 0
compose pattern_m values 2 3 4 0 4 1
compose ramps values 10e-6 10e-6 100e-6 100e-6 10e-6 10e-6 10e-6 1e-3
compose stops values 30e-6 15e-6 100e-6 100e-6 80e-6 12e-6 15e-6 2.08e-3
compose steps values 20e-9 20e-9 100e-9 100e-9 50e-9 20e-9 20e-9 1e-6
compose downs values 1 1 1 1 30e-6 1 1 1.05e-3
compose falls values 5e-6 5e-6 5e-6 5e-6 5e-6 5e-6 5e-6 1e-3
compose program values 0 0 0 0 0 1 0 0
compose checked values 1 1 1 1 1 0 1 0
compose margin values 0 0 0 0 0 0 1 0
compose patterns values 0 1 0 1 0 1 2 1

* Figures live in the constant plot, because each run opens a plot of its own.
* They start out of range, so a case that never sets one shows.
let errors = 0
let read_current = 0
let rd_us = -1
let rd_slow_us = -1
let pok_to_rd_end_us = -1
let static_ua = -1
let trip_rise_v = -1
let trip_fall_v = -1
let trip_100us_v = -1
let case = 0
while case < 8
  * set the links of this case
  let which = patterns[case]
  let bit = 0
  while bit < 6
    if which eq 0
      let kind = pattern_a[bit]
    end
    if which eq 1
      let kind = pattern_b[bit]
    end
    if which eq 2
      let kind = pattern_m[bit]
    end
    alterparam k$&bit = $&kind
    let bit = bit + 1
  end
  let value = ramps[case]
  alterparam tramp = $&value
  let value = downs[case]
  alterparam tdown = $&value
  let value = falls[case]
  alterparam tfall = $&value
  if downs[case] lt 0.5
    alterparam vlow = 0.9
  else
    alterparam vlow = $&vdd_cs
  end
  let value = program[case] * vdd_cs
  alterparam pgv = $&value
  let value = margin[case] * vdd_cs
  alterparam mrgv = $&value
  reset
  let stop = stops[case]
  let step = steps[case]
  tran $&step $&stop

  * no link may carry more than 0.5 mA while pok is low
  let pok_low = v(pokn) lt 0
  let worst = vecmax(abs(i(vs0)) * pok_low)
  let worst = max(worst, vecmax(abs(i(vs1)) * pok_low))
  let worst = max(worst, vecmax(abs(i(vs2)) * pok_low))
  let worst = max(worst, vecmax(abs(i(vs3)) * pok_low))
  let worst = max(worst, vecmax(abs(i(vs4)) * pok_low))
  let worst = max(worst, vecmax(abs(i(vs5)) * pok_low))
  let stray = worst gt 0.5e-3
  echo "case $&case: largest link current while pok is low $&worst A"
  let const.errors = const.errors + stray

  * read the bits at the end, except with the program gates held high and on the 1 ms ramp
  if checked[case] gt 0.5
    let reading = v(rdn) gt 0
    let during = vecmax(abs(i(vs0)) * reading)
    let during = max(during, vecmax(abs(i(vs1)) * reading))
    let during = max(during, vecmax(abs(i(vs2)) * reading))
    let during = max(during, vecmax(abs(i(vs3)) * reading))
    let during = max(during, vecmax(abs(i(vs4)) * reading))
    let during = max(during, vecmax(abs(i(vs5)) * reading))
    let const.read_current = max(const.read_current, during)
    let supply = v(vin)[length(v(vin)) - 1]
    let wrong = 0
    let bit = 0
    while bit < 6
      if which eq 0
        let kind = pattern_a[bit]
      end
      if which eq 1
        let kind = pattern_b[bit]
      end
      if which eq 2
        let kind = pattern_m[bit]
      end
      let expected = (kind eq 2) + (kind eq 3)
      let level = v(fuse$&bit)[length(v(vin)) - 1] / supply
      let good = ((expected gt 0.5) * (level gt 0.8)) + ((expected lt 0.5) * (level lt 0.2))
      let wrong = wrong + (good lt 0.5)
      echo "case $&case bit $&bit: kind $&kind, level $&level of VIN"
      let bit = bit + 1
    end
    echo "case $&case: $&wrong bits read wrong"
    let const.errors = const.errors + wrong
  end

  * record the timing figures
  if case eq 0
    meas tran pok_rise when v(pokn)=0 rise=1
    meas tran rd_rise when v(rdn)=0 rise=1
    meas tran rd_fall when v(rdn)=0 fall=1 td=$&rd_rise
    meas tran supply_current avg i(vin) from=25u to=30u
    let const.rd_us = (rd_fall - rd_rise) * 1e6
    let const.pok_to_rd_end_us = (rd_fall - pok_rise) * 1e6
    let const.static_ua = -supply_current * 1e6
  end
  if case eq 2
    meas tran ramp_trip find v(vin) when v(pokn)=0 rise=1
    meas tran slow_rise when v(rdn)=0 rise=1
    meas tran slow_fall when v(rdn)=0 fall=1 td=$&slow_rise
    let const.rd_slow_us = (slow_fall - slow_rise) * 1e6
    let const.trip_100us_v = ramp_trip
  end
  if case eq 4
    meas tran rdone_low min v(rdone) from=36u to=44u
    meas tran second_read when v(rdn)=0 rise=2
    let rdone_cleared = rdone_low lt 0.2
    let const.errors = const.errors + (rdone_cleared lt 0.5)
  end
  if case eq 7
    meas tran trip_rise find v(vin) when v(pokn)=0 rise=1
    meas tran trip_fall find v(vin) when v(pokn)=0 fall=1 td=1.05e-3
    let const.trip_rise_v = trip_rise
    let const.trip_fall_v = trip_fall
  end
  let case = case + 1
end

setplot const
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1e3
let read_ma = read_current * 1e3
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "trip_100us_v = $&trip_100us_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rd_us = $&rd_us"
echo "rd_slow_us = $&rd_slow_us"
echo "pok_to_rd_end_us = $&pok_to_rd_end_us"
echo "read_ma = $&read_ma"
echo "static_ua = $&static_ua"
echo "errors = $&errors"
.endc
.end
