* Fuse sense latches and program switches

.subckt efuse vin vss rd pok mrg pg5 pg4 pg3 pg2 pg1 pg0 f5 f4 f3 f2 f1 f0 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0

* Buffer pok
xpokbn pokb pok vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum gate, light load on the timer output
xpokbp pokb pok vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x the nfet for a centred trip point
xpokhn pokh pokb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives six NAND inputs
xpokhp pokh pokb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpokbp

* Buffer rd into the leg enable
xrdbn rdb rd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum gate on the timer output
xrdbp rdb rd vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x the nfet
xenn en rdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives twelve leg switches and the delay line
xenp en rdb vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the legs on within 10 ns at 1.0 V and ss_cold, well inside the release delay

* Delay the release of the latches
* The RC delay does not depend on VIN, so the legs settle before the latches decide at 1.0 V as at 1.98 V.
xrdel en rdc vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, with xcdel about 40 ns to the inverter threshold
xcdel vss rdc vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.28 pF of gate
xdl1n rddb rdc vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum gate on the slow node
xdl1p rddb rdc vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x the nfet
xdl2n rdd rddb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ sharpens the slow edge
xdl2p rdd rddb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x the nfet

* Equalize the latches from the rise of rd until the delayed copy arrives
* eq is rd AND NOT rdd. Taking rd from rdb keeps eq low at the falling edge of rd, while rdd is still high,
* so the decision taken early in the read is never disturbed as the legs turn off.
xeqp1 eqm rdd vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, raises eq within a few ns at 1.0 V
xeqp2 eq rdb eqm vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xeqp1
xeqn1 eq rdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends eq within 1 ns, so the mismatch of the equalizing nfets has no time to steer the latch
xeqn2 eq rdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xeqn1

* Buffer mrg
xmrgbn mrgb mrg vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum gate on the pin
xmrgbp mrgb mrg vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5x the nfet
xmrghn mrgh mrgb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives six bypass gates
xmrghp mrgh mrgb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmrgbp

* Bit 5
xrmrg5 vin m5 sky130_fd_pr__res_generic_po w=0.5 l=15.7 $ 1.7 kohm added by a margin read, 3.2 kohm in all, between 2 and 5 kohm
xby5 m5 mrgh vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt, shorts the margin resistor with under 0.5 kohm at 1.0 V and ss_cold
xrref5 m5 g5 sky130_fd_pr__res_generic_po w=0.5 l=13.8 $ 1.5 kohm, same width as the link so both follow the same sheet and edge
xrsg5 g5 sg5 sky130_fd_pr__res_generic_po w=0.5 l=92 $ 10 kohm load, puts the taps high enough to drive the latch at 1.0 V and holds the leg near 0.2 mA
xrsf5 f5 sf5 sky130_fd_pr__res_generic_po w=0.5 l=92 $ matched to xrsg, so the tap voltages cross where the link equals the reference
xswg5 sg5 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well below the 10 kohm load at 1.0 V
xswf5 sf5 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xswg
xpa5 a5 b5 f5 f5 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt latch pfet fed from the link tap, in its own well so the tap voltage alone sets its strength
xpb5 b5 a5 g5 g5 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpa, fed from the reference tap
xna5 a5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch nfet, long for matching
xnb5 b5 a5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xna
xca5 a5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF slows the regeneration to about a ns, so a few fF of wiring cannot steer it
xcb5 b5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matched to xca
xea5 a5 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls both sides near 0 V against the latch pfets, so no earlier state survives
xeb5 b5 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xea
xeqab5 a5 eq b5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the sides during eq, so the mismatch of xea and xeb at 1.0 V and ss_cold cannot tilt them
xcl5 b5 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the bit while pok is low
xcd5 a5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, balances the drain of xcl on the other side
xo1n5 bb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch
xo1p5 bb5 b5 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the latch
xdmn5 ab5 a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy inverter, gives a the load that xo1 puts on b
xdmp5 ab5 a5 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdmn
xo2n5 fuse5 bb5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the logic input
xo2p5 fuse5 bb5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few ns into 20 fF, long to cut its leakage at ff_hot
xgn15 pn5 pg5 gm5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of pg and pok
xgn25 gm5 pokh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked with xgn1
xgp15 pn5 pg5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pfets
xgp25 pn5 pokh vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xgp1
xdn5 pgate5 pn5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate driver
xdp5 pgate5 pn5 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 50 um gate within tens of ns, small and long for little leakage at ff_hot
xhold5 pgate5 pokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate off while pok is low
xprog5 f5 pgate5 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ ten fingers of 5 um, 16 ohm at 1.98 V and tt

* Bit 4
xrmrg4 vin m4 sky130_fd_pr__res_generic_po w=0.5 l=15.7 $ as in bit 5
xby4 m4 mrgh vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in bit 5
xrref4 m4 g4 sky130_fd_pr__res_generic_po w=0.5 l=13.8 $ as in bit 5
xrsg4 g4 sg4 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xrsf4 f4 sf4 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xswg4 sg4 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xswf4 sf4 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xpa4 a4 b4 f4 f4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xpb4 b4 a4 g4 g4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xna4 a4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xnb4 b4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xca4 a4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xcb4 b4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xea4 a4 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeb4 b4 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeqab4 a4 eq b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xcl4 b4 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xcd4 a4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1n4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1p4 bb4 b4 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmn4 ab4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmp4 ab4 a4 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo2n4 fuse4 bb4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 5
xo2p4 fuse4 bb4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn14 pn4 pg4 gm4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn24 gm4 pokh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp14 pn4 pg4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp24 pn4 pokh vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdn4 pgate4 pn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdp4 pgate4 pn4 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xhold4 pgate4 pokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xprog4 f4 pgate4 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as in bit 5

* Bit 3
xrmrg3 vin m3 sky130_fd_pr__res_generic_po w=0.5 l=15.7 $ as in bit 5
xby3 m3 mrgh vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in bit 5
xrref3 m3 g3 sky130_fd_pr__res_generic_po w=0.5 l=13.8 $ as in bit 5
xrsg3 g3 sg3 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xrsf3 f3 sf3 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xswg3 sg3 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xswf3 sf3 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xpa3 a3 b3 f3 f3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xpb3 b3 a3 g3 g3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xna3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xnb3 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xca3 a3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xcb3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xea3 a3 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeb3 b3 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeqab3 a3 eq b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xcl3 b3 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xcd3 a3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1n3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1p3 bb3 b3 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmn3 ab3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmp3 ab3 a3 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo2n3 fuse3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 5
xo2p3 fuse3 bb3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn13 pn3 pg3 gm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn23 gm3 pokh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp13 pn3 pg3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp23 pn3 pokh vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdn3 pgate3 pn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdp3 pgate3 pn3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xhold3 pgate3 pokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xprog3 f3 pgate3 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as in bit 5

* Bit 2
xrmrg2 vin m2 sky130_fd_pr__res_generic_po w=0.5 l=15.7 $ as in bit 5
xby2 m2 mrgh vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in bit 5
xrref2 m2 g2 sky130_fd_pr__res_generic_po w=0.5 l=13.8 $ as in bit 5
xrsg2 g2 sg2 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xrsf2 f2 sf2 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xswg2 sg2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xswf2 sf2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xpa2 a2 b2 f2 f2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xpb2 b2 a2 g2 g2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xna2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xnb2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xca2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xcb2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xea2 a2 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeb2 b2 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeqab2 a2 eq b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xcl2 b2 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xcd2 a2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1n2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1p2 bb2 b2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmn2 ab2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmp2 ab2 a2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo2n2 fuse2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 5
xo2p2 fuse2 bb2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn12 pn2 pg2 gm2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn22 gm2 pokh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp12 pn2 pg2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp22 pn2 pokh vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdn2 pgate2 pn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdp2 pgate2 pn2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xhold2 pgate2 pokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xprog2 f2 pgate2 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as in bit 5

* Bit 1
xrmrg1 vin m1 sky130_fd_pr__res_generic_po w=0.5 l=15.7 $ as in bit 5
xby1 m1 mrgh vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in bit 5
xrref1 m1 g1 sky130_fd_pr__res_generic_po w=0.5 l=13.8 $ as in bit 5
xrsg1 g1 sg1 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xrsf1 f1 sf1 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xswg1 sg1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xswf1 sf1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xpa1 a1 b1 f1 f1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xpb1 b1 a1 g1 g1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xna1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xnb1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xca1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xcb1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xea1 a1 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeb1 b1 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeqab1 a1 eq b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xcl1 b1 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xcd1 a1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1n1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1p1 bb1 b1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmn1 ab1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmp1 ab1 a1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo2n1 fuse1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 5
xo2p1 fuse1 bb1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn11 pn1 pg1 gm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn21 gm1 pokh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp11 pn1 pg1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp21 pn1 pokh vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdn1 pgate1 pn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdp1 pgate1 pn1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xhold1 pgate1 pokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xprog1 f1 pgate1 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as in bit 5

* Bit 0
xrmrg0 vin m0 sky130_fd_pr__res_generic_po w=0.5 l=15.7 $ as in bit 5
xby0 m0 mrgh vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in bit 5
xrref0 m0 g0 sky130_fd_pr__res_generic_po w=0.5 l=13.8 $ as in bit 5
xrsg0 g0 sg0 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xrsf0 f0 sf0 sky130_fd_pr__res_generic_po w=0.5 l=92 $ as in bit 5
xswg0 sg0 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xswf0 sf0 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in bit 5
xpa0 a0 b0 f0 f0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xpb0 b0 a0 g0 g0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xna0 a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xnb0 b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in bit 5
xca0 a0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xcb0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as in bit 5
xea0 a0 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeb0 b0 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xeqab0 a0 eq b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xcl0 b0 pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xcd0 a0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1n0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo1p0 bb0 b0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmn0 ab0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xdmp0 ab0 a0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in bit 5
xo2n0 fuse0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as in bit 5
xo2p0 fuse0 bb0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn10 pn0 pg0 gm0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgn20 gm0 pokh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp10 pn0 pg0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xgp20 pn0 pokh vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdn0 pgate0 pn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xdp0 pgate0 pn0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xhold0 pgate0 pokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in bit 5
xprog0 f0 pgate0 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as in bit 5

.ends efuse
