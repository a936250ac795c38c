* LDO error amplifier

.subckt ea vin vss inp inn inr out vout ibn isns reti

* retention select
xmri1 retb reti vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, no current once settled
xmri2 retb reti vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference node, read by the input pair and the start-up detector alike
xmswn vr retb inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREF in the normal mode, low Vt for drive at 0.6 V and ss_cold
xmswr vr reti inr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VRET in retention

* fixed bias from the reference
xmpb ibn ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 1 uA PTAT sink of the reference
xmpf nfix ibn vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA copy, kept in retention
xmpfn nfn ibn vin vin sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 uA more in the normal mode
xmpfs nfix reti nfn vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in retention
xmnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet reference for clamp and small sinks

* adaptive bias
xmns isns isns vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ takes the 1:160 sense current, 62.5 uA at 10 mA, wide so isns stays low in a short
xmna adp isns vss vss sky130_fd_pr__nfet_01v8 w=78 l=1 ad=22.62 as=22.62 pd=156.58 ps=156.58 $ times 13, so 10% of the pass current as the sense gave before its cascode
xmnc pa nfix adp vss sky130_fd_pr__nfet_01v8 w=58 l=2 ad=16.8 as=16.8 pd=117 ps=117 $ clamp at 29 times the 1 uA reference
xmpa pa pa vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ diode, up to 29 uA
xmpa2 nsum pa vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ adaptive part into the sum
xmpf2 nfs ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed 1 uA into the sum
xmpf2s nsum reti nfs vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in retention, where the adaptive part alone sets the tail
xmpft nsum ibn vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ 0.1 uA floor kept in retention, so the amplifier can always lift the gate; without it the cascoded sense reads nothing with the pass device in triode, and VOUT can rest at VIN
xmnsum nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ It from 1 to 30 uA, moderate inversion at the top

* tail bias
xmnt ptail nsum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ It copy
xmpt ptail ptail vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ wide, so the tail stays saturated at 1.62 V

* nfet cascode bias
xmpnc ncas ptail vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ It into the stack
xmncb1 ncas ncas ncm vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches the cascode
xmncb2 ncm ncas vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ quarter width sets the sink Vds near its Vdsat

* pfet cascode bias
xmnpc pcas nsum vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ It/2, the current of each top branch
xmppb1 pcas pcas pcm vin sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches the cascode
xmppb2 pcm pcas vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ quarter width for a wide-swing mirror

* input pair
xmtail tail ptail vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ It
xmi1 nf1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ low Vt with its well on its source, input near 0.6 V at 1.62 V and ss_cold
xmi2 nf2 vr tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 20 um2 for about 1 mV of offset

* folding sinks and nfet cascodes
xmsk1 nf1 nsum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ It each side
xmsk2 nf2 nsum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ It each side
xmcn1 o1 ncas nf1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ short for a low output floor
xmcn2 out ncas nf2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ output swings to 0.35 V

* pfet mirror and cascodes
xmt1 pt1 o1 vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ It/2
xmt2 pt2 o1 vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ It/2
xmc1 o1 pcas pt1 vin sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode
xmc2 out pcas pt2 vin sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ output swings to VIN - 0.35 V

* Miller capacitor
xcc1 out vout sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ four units of 3 pF, Cc about 2.5 Cg
xcc2 out vout sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcc3 out vout sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcc4 out vout sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* start-up pull-down
xmsut sus ibn vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA tail
xmsus sut reti sus vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in retention
xmsa sud inp sut sut sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow fb side, trips 50 mV below vref
xmsb vss vr sut sut sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ eight times wider, so the fb side carries a ninth at balance
xmsk sud nfix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ 0.2 uA threshold trips about 50 mV below vref, same L as its reference so the ratio holds cold
xmsc sud vout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ holds the detector off once VOUT is above an nfet threshold, so a load dip never fires it
xmsh sud isns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ sinks the 0.5 uA detector tail above about 3 mA of pass current, so the detector stays off in a short and in large load steps
xmsu out sud vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tens of uA on the pass gate while fb is low at start-up

* fast pull-down
xmfp out nfix fps vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ common gate, conducts the coupled current of a falling VOUT
xmfs fps nfix vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.76 uA at tt, so the common gate device answers a falling VOUT within the first 100 ns
xmfx nf1 nfix vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same sink on the folded node, so the mirror rather than an input offset supplies the bias of xmfp
xcf1 vout fps sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ two units of 2 pF coupling from VOUT
xcf2 vout fps sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* hold the gate at VIN until the bias is up
xmbh bhs ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA once the reference runs
xmbhs bhi reti bhs vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in retention
xmbl1 bhi bhi bhm vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ weak diode stack lifts bhi to about 1.2 V on 1 uA, and discharges it to 0 V without bias
xmbl2 bhm bhi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ two short devices, because one 20 um device left ngspice a singular matrix at zero supply
xmpu out bhi pus vin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ pulls the pass gate to VIN while bhi is low
xmpus pus reti vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cut in retention, where bhi is let down

* current limit threshold, VREF across 1.8 Mohm through a buffer
xmot ot nfix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ 175 nA tail at tt, 52 nA in retention, so the threshold is up within a microsecond of the bias
xmo1 om inn ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, so the tail keeps 0.1 V under 0.6 V at ss_cold
xmo2 lg rf ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmom1 om om vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmom2 lg om vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl lg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, dominant pole of the buffer
xmlf thp lg rf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt follower, so the buffer output stays below VIN at ss_cold with its source at VREF
xrl1 rf rl1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, twelve set 0.33 uA from VREF, a flat current where the PTAT bias would move by a fifth
xrl2 rl1 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl3 rl2 rl3 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl4 rl3 rl4 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl5 rl4 rl5 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl6 rl5 rl6 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl7 rl6 rl7 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl8 rl7 rl8 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl9 rl8 rl9 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl10 rl9 rl10 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl11 rl10 rl11 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrl12 rl11 vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xmtd thp thp vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the threshold mirror, low Vt for the follower's headroom at ss_cold, 4 um2 for matching while the 84 um2 of mirror gate still settles during start-up

* current limiter
xmlt lx thp vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ twenty units, 6.6 uA, so no ratio rests on a difference of width or length
xmlc lx isns vss vss sky130_fd_pr__nfet_01v8 w=2 l=5.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense copy, about a fifteenth of the sense diode, so it meets the threshold near 15 mA of pass current
xmld lx lx vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes the sense copy above the threshold
xmlp out lx vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 50 times the diode into the gate, small so lx stays well above the limiting loop's crossover

.ends ea
