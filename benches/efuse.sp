* Fuse sense latches, program switches and their power-up read

* Each case has its own supply and stimulus, so that every read runs in one transient.
* pok and rd are pwl sources at the VIN level through 1 kohm, as the detector drives them.
.subckt read_case vin rd pok mrg pg f5 f4 f3 f2 f1 f0 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0
+ ramp=10u trip=1.3 margin=0 program=0
.param tpok={ramp*trip/vdd}
.param trd={tpok+0.3u}
.param slope={vdd/ramp}
vsup vin 0 pwl(0 0 {ramp} {vdd})
vpok pokd 0 pwl(0 0 {tpok} 0 {tpok+10n} {slope*(tpok+10n)} {ramp} {vdd})
rpok pokd pok 1k
vrd rdd 0 pwl(0 0 {trd} 0 {trd+10n} {slope*(trd+10n)} {trd+1u} {slope*(trd+1u)} {trd+1u+10n} 0)
rrd rdd rd 1k
vmrg mrg 0 pwl(0 0 {ramp} {margin*vdd})
vpg pgd 0 pwl(0 0 {tpok} {program*slope*tpok} {tpok+0.2u} {program*slope*(tpok+0.2u)} {tpok+0.21u} 0)
rpg pgd pg 1k

* Hold the time step to a few ns for 200 ns after rd rises. The latch regenerates in a few ns,
* and a longer step across that moment can land it on the wrong side.
vstep step 0 pulse(0 1 {trd} 2n 2n 10p 4n 50)
rstep step 0 1meg

xdut vin 0 rd pok mrg pg pg pg pg pg pg f5 f4 f3 f2 f1 f0 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 efuse
cl5 fuse5 0 20f $ logic input
cl4 fuse4 0 20f $ logic input
cl3 fuse3 0 20f $ logic input
cl2 fuse2 0 20f $ logic input
cl1 fuse1 0 20f $ logic input
cl0 fuse0 0 20f $ logic input
.ends read_case

* Link patterns
* Each link has a 0 V source at its top to measure its current.
* An intact link is the kit's poly of the fuse_links size, and a blown one a plain resistor.
.subckt link_intact vin f
vs vin t 0
xl t f sky130_fd_pr__res_generic_po w=0.5 l=1.35
.ends link_intact

.subckt link_triple vin f
vs vin t 0
xl1 t t1 sky130_fd_pr__res_generic_po w=0.5 l=1.35
xl2 t1 t2 sky130_fd_pr__res_generic_po w=0.5 l=1.35
xl3 t2 f sky130_fd_pr__res_generic_po w=0.5 l=1.35
.ends link_triple

.subckt link_blown vin f r=5k
vs vin t 0
rl t f {r}
.ends link_blown

* Cases and expected codes (bit 0 first)
* a, b: 10 us ramp to vdd, read at 1.3 V, complementary patterns
* c, d: 100 us ramp, read at 1.0 V
* e, f: 100 us ramp, read at 1.5 V
* g, h: 10 us ramp, margin read, complementary patterns
* p: 10 us ramp with pg high until 0.2 us after pok, all links intact
xa vin_a rd_a pok_a mrg_a pg_a fa5 fa4 fa3 fa2 fa1 fa0 a5 a4 a3 a2 a1 a0 read_case
xb vin_b rd_b pok_b mrg_b pg_b fb5 fb4 fb3 fb2 fb1 fb0 b5 b4 b3 b2 b1 b0 read_case
xc vin_c rd_c pok_c mrg_c pg_c fc5 fc4 fc3 fc2 fc1 fc0 c5 c4 c3 c2 c1 c0 read_case ramp=100u trip=1.0
xd vin_d rd_d pok_d mrg_d pg_d fd5 fd4 fd3 fd2 fd1 fd0 d5 d4 d3 d2 d1 d0 read_case ramp=100u trip=1.0
xe vin_e rd_e pok_e mrg_e pg_e fe5 fe4 fe3 fe2 fe1 fe0 e5 e4 e3 e2 e1 e0 read_case ramp=100u trip=1.5
xf vin_f rd_f pok_f mrg_f pg_f ff5 ff4 ff3 ff2 ff1 ff0 f5 f4 f3 f2 f1 f0 read_case ramp=100u trip=1.5
xg vin_g rd_g pok_g mrg_g pg_g fg5 fg4 fg3 fg2 fg1 fg0 g5 g4 g3 g2 g1 g0 read_case margin=1
xh vin_h rd_h pok_h mrg_h pg_h fh5 fh4 fh3 fh2 fh1 fh0 h5 h4 h3 h2 h1 h0 read_case margin=1
xp vin_p rd_p pok_p mrg_p pg_p fp5 fp4 fp3 fp2 fp1 fp0 p5 p4 p3 p2 p1 p0 read_case program=1

* pattern 1: intact, triple, 5k, open, intact, 5k
xla0 vin_a fa0 link_intact
xla1 vin_a fa1 link_triple
xla2 vin_a fa2 link_blown
xla3 vin_a fa3 link_blown r=1G
xla4 vin_a fa4 link_intact
xla5 vin_a fa5 link_blown
xlc0 vin_c fc0 link_intact
xlc1 vin_c fc1 link_triple
xlc2 vin_c fc2 link_blown
xlc3 vin_c fc3 link_blown r=1G
xlc4 vin_c fc4 link_intact
xlc5 vin_c fc5 link_blown
xle0 vin_e fe0 link_intact
xle1 vin_e fe1 link_triple
xle2 vin_e fe2 link_blown
xle3 vin_e fe3 link_blown r=1G
xle4 vin_e fe4 link_intact
xle5 vin_e fe5 link_blown

* pattern 2: 5k, open, intact, triple, open, triple
xlb0 vin_b fb0 link_blown
xlb1 vin_b fb1 link_blown r=1G
xlb2 vin_b fb2 link_intact
xlb3 vin_b fb3 link_triple
xlb4 vin_b fb4 link_blown r=1G
xlb5 vin_b fb5 link_triple
xld0 vin_d fd0 link_blown
xld1 vin_d fd1 link_blown r=1G
xld2 vin_d fd2 link_intact
xld3 vin_d fd3 link_triple
xld4 vin_d fd4 link_blown r=1G
xld5 vin_d fd5 link_triple
xlf0 vin_f ff0 link_blown
xlf1 vin_f ff1 link_blown r=1G
xlf2 vin_f ff2 link_intact
xlf3 vin_f ff3 link_triple
xlf4 vin_f ff4 link_blown r=1G
xlf5 vin_f ff5 link_triple

* margin pattern 1: 5k, open, 2k, intact, 2k, 5k
xlg0 vin_g fg0 link_blown
xlg1 vin_g fg1 link_blown r=1G
xlg2 vin_g fg2 link_blown r=2k
xlg3 vin_g fg3 link_intact
xlg4 vin_g fg4 link_blown r=2k
xlg5 vin_g fg5 link_blown

* margin pattern 2: 2k, triple, 5k, open, 5k, 2k
xlh0 vin_h fh0 link_blown r=2k
xlh1 vin_h fh1 link_triple
xlh2 vin_h fh2 link_blown
xlh3 vin_h fh3 link_blown r=1G
xlh4 vin_h fh4 link_blown
xlh5 vin_h fh5 link_blown r=2k

* all intact, program gates driven through the ramp
xlp0 vin_p fp0 link_intact
xlp1 vin_p fp1 link_intact
xlp2 vin_p fp2 link_intact
xlp3 vin_p fp3 link_intact
xlp4 vin_p fp4 link_intact
xlp5 vin_p fp5 link_intact

* Program current through an intact link
* The tester holds VIN at 1.98 V while it programs. Only link 0 conducts, so both of
* its contacted heads are put at its lower end. Extraction gives no resistance, and the
* link model covers the neck alone, so each head's resistance is solved from the drawn
* poly and cuts when the links are drawn.
.include $ROOT/build/layout/fuse_links_heads.spice
.csparam rhead_cs={rhead}
.csparam rcuts_cs={rcuts}
vprog vprog 0 1.98
vprogi vprog pt 0
xplinks pt fr5 fr4 fr3 fr2 fr1 pl0 fuse_links
rhtop pl0 ph0 {rhead} $ head on VIN
rhbot ph0 fr0 {rhead} $ head on the program switch
xprog vprog 0 0 vprog 0 0 0 0 0 0 vprog fr5 fr4 fr3 fr2 fr1 fr0 r5 r4 r3 r2 r1 r0 efuse

.save v(vprog) v(fr0) i(vprogi)
.save v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.save v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(e5) v(e4) v(e3) v(e2) v(e1) v(e0) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
.save v(g5) v(g4) v(g3) v(g2) v(g1) v(g0) v(h5) v(h4) v(h3) v(h2) v(h1) v(h0)
.save v(p5) v(p4) v(p3) v(p2) v(p1) v(p0)
.save v(vin_a) v(vin_b) v(vin_c) v(vin_d) v(vin_e) v(vin_f) v(vin_g) v(vin_h) v(vin_p)
.save v(pok_a) v(pok_b) v(pok_c) v(pok_d) v(pok_e) v(pok_f) v(pok_g) v(pok_h) v(pok_p)
.save v(rd_a) v(rd_b) v(rd_c) v(rd_d) v(rd_e) v(rd_f) v(rd_g) v(rd_h) v(rd_p)
.save v.xa.vsup#branch v.xb.vsup#branch
.save v.xla0.vs#branch v.xla1.vs#branch v.xla2.vs#branch v.xla3.vs#branch v.xla4.vs#branch v.xla5.vs#branch
.save v.xlb0.vs#branch v.xlb1.vs#branch v.xlb2.vs#branch v.xlb3.vs#branch v.xlb4.vs#branch v.xlb5.vs#branch
.save v.xlc0.vs#branch v.xlc1.vs#branch v.xlc2.vs#branch v.xlc3.vs#branch v.xlc4.vs#branch v.xlc5.vs#branch
.save v.xld0.vs#branch v.xld1.vs#branch v.xld2.vs#branch v.xld3.vs#branch v.xld4.vs#branch v.xld5.vs#branch
.save v.xle0.vs#branch v.xle1.vs#branch v.xle2.vs#branch v.xle3.vs#branch v.xle4.vs#branch v.xle5.vs#branch
.save v.xlf0.vs#branch v.xlf1.vs#branch v.xlf2.vs#branch v.xlf3.vs#branch v.xlf4.vs#branch v.xlf5.vs#branch
.save v.xlg0.vs#branch v.xlg1.vs#branch v.xlg2.vs#branch v.xlg3.vs#branch v.xlg4.vs#branch v.xlg5.vs#branch
.save v.xlh0.vs#branch v.xlh1.vs#branch v.xlh2.vs#branch v.xlh3.vs#branch v.xlh4.vs#branch v.xlh5.vs#branch
.save v.xlp0.vs#branch v.xlp1.vs#branch v.xlp2.vs#branch v.xlp3.vs#branch v.xlp4.vs#branch v.xlp5.vs#branch

* reads=0 leaves the read cases out and takes only the program current
.param reads=1
.csparam reads_cs={reads}

.control
* Take the program current and the program switch's share of the drop
op
let iprog = i(vprogi)
let program_ma = 1e3*iprog
let ron_ohm = v(fr0)/iprog
let rhead_ohm = rhead_cs
let rcuts_ohm = rcuts_cs
echo "ron_ohm = $&ron_ohm"
echo "rhead_ohm = $&rhead_ohm"
echo "rcuts_ohm = $&rcuts_ohm"
echo "program_ma = $&program_ma"
if reads_cs lt 0.5
  quit
end

tran 10n 130u 0 50n

* Expected codes, bit 0 first
compose expect_a values 0 0 1 1 0 1
compose expect_b values 1 1 0 0 1 0
compose expect_c values 0 0 1 1 0 1
compose expect_d values 1 1 0 0 1 0
compose expect_e values 0 0 1 1 0 1
compose expect_f values 1 1 0 0 1 0
compose expect_g values 1 1 0 0 0 1
compose expect_h values 0 0 1 1 1 0
compose expect_p values 0 0 0 0 0 0

let errors = 0
let missing = 0
let read_max = 0
let low_max = 0

foreach c a b c d e f g h p
  echo "checking case {$c}"

  * Find the pok rise and the read
  let tpok = -999
  let trise = -999
  let tfall = -999
  meas tran tpok when v(pok_{$c})=0.5 rise=1
  meas tran trise when v(rd_{$c})=0.5 rise=1
  meas tran tfall when v(rd_{$c})=0.5 fall=1
  if tpok lt -998 | trise lt -998 | tfall lt -998
    let missing = missing + 1
    echo "case {$c}: no pok or rd edge"
  end
  let thold = tfall + 0.5u
  let expect = expect_{$c}

  foreach k 0 1 2 3 4 5
    * Check the link current while pok is low and during the read
    let ilow = -999
    let iread = -999
    meas tran ilow max i(v.xl{$c}{$k}.vs) from=0 to=$&tpok
    meas tran iread max i(v.xl{$c}{$k}.vs) from=$&trise to=$&tfall
    if ilow lt -998 | iread lt -998
      let missing = missing + 1
    end
    if ilow gt 0.5m
      let errors = errors + 1
      echo "case {$c} bit {$k}: link carries $&ilow A while pok is low"
    end
    let low_max = max(low_max, ilow)
    let read_max = max(read_max, iread)

    * Check the bit just after the read and at the end
    let vearly = -999
    let vsup = -999
    meas tran vearly find v({$c}{$k}) at=$&thold
    meas tran vsup find v(vin_{$c}) at=$&thold
    if vearly lt -998 | vsup lt -998
      let missing = missing + 1
    end
    let vlate = v({$c}{$k})[length(time)-1]
    let vend = v(vin_{$c})[length(time)-1]
    let early = vearly gt vsup/2
    let late = vlate gt vend/2
    if early ne expect[$k] | late ne expect[$k]
      let errors = errors + 1
      echo "case {$c} bit {$k}: read $&vearly V of $&vsup V after the read and $&vlate V at the end, expected the other value"
    end
  end
end

* Take the block's supply current after the read and settling
let iq_a = -999
let iq_b = -999
meas tran iq_a avg i(v.xa.vsup) from=110u to=130u
meas tran iq_b avg i(v.xb.vsup) from=110u to=130u
if iq_a lt -998 | iq_b lt -998
  let missing = missing + 1
end
let static_ua = -1e6*min(iq_a, iq_b)

let read_ma = 1e3*read_max
let low_ua = 1e6*low_max
echo "read_ma = $&read_ma"
echo "low_ua = $&low_ua"
echo "static_ua = $&static_ua"
if missing gt 0
  echo "errors = failed"
  echo "static_ua = failed"
  echo "read_ma = failed"
else
  echo "errors = $&errors"
end
.endc
.end
