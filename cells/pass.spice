* LDO pass device and feedback divider

.subckt pass vin vss gate vout vsns dtop dbot isns reti

* pass device
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=1600 l=0.2 nf=160 ad=232 as=232 pd=3232 ps=3232 $ 10 mA at Vsg 1.2 V at ss_cold, below 20 uA at Vsg 0.4 V at ff_hot

* sense finger, 1:160, on its own diffusion between two dummy gates on VIN
xms sd gate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the pass device
xmsd1 vin vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy beside the source
xmsd2 sd vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy beside the drain

* sense cascode, holds sd at the pass drain
xmcs isns cg sd sd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same density as its replica near 60 uA, 10 mA of pass current
xmcr cg cg vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica on the bleed's 10 uA, gate one Vsg below VOUT, left near VOUT in retention with the bleed off

* feedback divider legs
xrtop vsns dtop vss sky130_fd_pr__res_high_po w=0.35 l=52.8 $ 53.5 kohm, divider at 10 uA
xrbot dbot vss vss sky130_fd_pr__res_high_po w=0.35 l=52.4 $ 53.1 kohm, fb at 0.6 V on the centre tap

* VOUT to FB feedforward
xcff1 vsns dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ four units of 2 pF, so fast drops of VOUT reach fb nearly whole and the divider pole is cancelled
xcff2 vsns dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcff3 vsns dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcff4 vsns dtop sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bleed
xmbi1 retb reti vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, no current once settled
xmbi2 retb reti vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrbl cg bls vss sky130_fd_pr__res_high_po w=0.35 l=52.4 $ 53 kohm below the replica, 10 uA keeps the pass device above 20 uA
xmbs bls retb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in retention

.ends pass
