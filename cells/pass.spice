* LDO pass device and feedback divider

.subckt pass vin vss gate vout dtop dbot isns reti

* pass device
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=1600 l=0.2 nf=160 ad=232 as=232 pd=3232 ps=3232 $ 10 mA at Vsg 1.2 V at ss_cold, below 20 uA at Vsg 0.4 V at ff_hot

* sense copy
xms isns gate vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 1:500 of the pass device

* feedback divider legs
xrtop vout dtop vss sky130_fd_pr__res_high_po w=0.35 l=52.8 $ 53.5 kohm, divider at 10 uA
xrbot dbot vss vss sky130_fd_pr__res_high_po w=0.35 l=52.4 $ 53.1 kohm, fb at 0.6 V on the centre tap

* VOUT to FB feedforward
xcff1 vout dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ four units of 2 pF, so fast drops of VOUT reach fb nearly whole and the divider pole is cancelled
xcff2 vout dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcff3 vout dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcff4 vout dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bleed
xmbs vout reti bls vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm at 1.2 V, off at 0.9 V with its gate at VIN
xrbl bls vss vss sky130_fd_pr__res_high_po w=0.35 l=119 $ 120 kohm, 10 uA keeps the pass device above 20 uA

.ends pass
