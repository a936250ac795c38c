* Power-on detector and fuse read timer

.subckt por vin vss pok rd rdone

* Supply detector
* Both sides see the whole supply on their gates. The nfet stack has the lower threshold and wins at low
* VIN, the pfet has about eleven times the W/L and wins above the trip. The stack nfets are 0.5 um wide,
* because the ss model at -40 C gives NaN for 0.42 um wide nfets near 20 um long.
xmpd det vss vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 90 nA at the trip at tt
xmnd1 det vin nd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ first of 13 units in series, which set the rising trip near 1.26 V and 0.24 uA at 1.8 V
xmnd2 nd1 vin nd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd3 nd2 vin nd3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd4 nd3 vin nd4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd5 nd4 vin nd5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd6 nd5 vin nd6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd7 nd6 vin nd7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd8 nd7 vin nd8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd9 nd8 vin nd9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd10 nd9 vin nd10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd11 nd10 vin nd11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd12 nd11 vin nd12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd13 nd12 vin nd13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of 13 units
xmnd14 nd13 vin nd14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shorted while pok is low
xmnd15 nd14 vin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half unit, shorted while pok is low
* The stack is 290 um long and its channel charge takes microseconds to settle, so during a ramp it
* pulls down late. Without the capacitor, pok rose at 0.98 V on the 10 us ramp and at 0.77 V on the
* 100 us ramp at tt. It holds det low until the stack has settled.
xcd det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, pok on the 10 us ramp within 80 mV of the static trip

* Hysteresis
xmhs nd13 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shorts 1.5 units while pok is low, so the falling trip is about 80 mV lower

* Output pok
xmia pokb det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on det
xmib pokb det vin vin sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low Vt, so pokb rises within a microsecond once det falls at 0.9 V and -40 C, and 0.5 um long against its leakage with det 0.2 V below VIN at 85 C
* Below about 0.45 V at -40 C every device carries picoamperes, so the nodes follow their capacitance
* instead. Each node that must be high during the rise gets a capacitor to VIN.
xcpb pokb vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about three times the gates on pokb
xmoa pok pokb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 pF in a few ns
xmob pok pokb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 pF in a few ns

* Read timer
* The resistor charges the capacitor toward VIN and the inverter trips near a fixed fraction of VIN,
* so the delay changes little with the VIN at which the read starts.
xmts tr pokb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no current while pok is low
xrt1 tr t1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, five with xct set RC near 1.5 us
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit
xrt4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit
xrt5 t4 tc vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit
xct tc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, so rd stays within 0.5 to 2 us when resistors and capacitors are both high or both low
xmtr tc pokb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the capacitor while pok is low, overrides xmtl

* Done latch
* Once the inverter trips, xmtl and the resistor hold the capacitor at VIN, so the latch draws no
* current and needs no clock.
xmta tcb tc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, less crossbar current while tc rises
xmtb tcb tc vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so tcb follows VIN from 0.5 V up
xctb tcb vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds tcb at VIN during the rise
xmtl tc tcb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, xmtr overrides it at 0.9 V and -40 C

* Output rd
xmra1 rdb pok ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of pok and not done
xmra2 ra tcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of pok and not done
xmrb1 rdb pok vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xmrb2 rdb tcb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xcrb rdb vin sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds rdb at VIN during the rise
xmrc rd rdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 pF in about 3 ns
xmrd rd rdb vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 3 ns

* Output rdone
* The nor waits for rd to fall, so rdone never overlaps the read.
xmda rdone rd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
xmdb rdone tcb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
xmdc rdone rd dm vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 0.05 pF
xmdd dm tcb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 0.05 pF

.ends por
