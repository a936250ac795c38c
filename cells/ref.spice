* Subthreshold MOS voltage reference

.subckt ref vin vss vref vret ibn

* Set the core current with a beta multiplier
* Every pmos cascode takes its gate from x2, which is lowest at -40 C where the pmos need the most headroom.
xmp2a p2 pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmp2b p2 pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpc2 pg x2 p2 vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as every pmos cascode so the top drains match
xmp1a p1 pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmp1b p1 pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpc1 ng x2 p1 vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, 1 uA
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nfet unit, near weak inversion at 1 uA
xmnc2 pg a2 d2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide to leave 0.1 V across the 8 units
xmn2a d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2b d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2c d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2d d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2e d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2f d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2g d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xmn2h d2 ng r vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of 8 units, ratio 8 for the first ptat term
xr r vss vss sky130_fd_pr__res_high_po w=1.41 l=170 $ 40 kohm, about 1 uA per branch at 27 C

* Add the second ptat term
xmpaa pa pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpab pa pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpca a2 x2 pa vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, 1 uA
* The pair is listed finger by finger as drawn, because 1 um fingers carry less
* ptat voltage than one wide device of the same ratio. 37 to 2 sets zero drift.
xma2_1 a2 a2 r vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, raises a2 enough to bias the core cascode
xma2_2 a2 a2 r vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, raises a2 enough to bias the core cascode
xmncb vin a2 db vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold and wide, keeps xmb2 saturated
xmb2_1 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_2 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_3 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_4 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_5 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_6 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_7 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_8 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_9 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_10 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_11 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_12 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_13 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_14 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_15 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_16 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_17 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_18 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_19 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_20 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_21 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_22 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_23 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_24 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_25 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_26 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_27 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_28 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_29 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_30 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_31 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_32 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_33 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_34 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_35 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_36 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmb2_37 db a2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of 37 fingers, 18.5 times xma2
xmska x2 ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nfet unit, sinks the follower and the ctat device
xmskb x2 ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nfet unit, sinks the follower and the ctat device

* Stack the ctat device and scale to 0.6 V
xmpva pv pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpvb pv pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpvc pv pg vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit at 0.5 uA, long for output resistance
xmpcv raw x2 pv vin sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, 1.5 uA at the same density
xmc raw raw x2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nfet unit, weak inversion at about 1.2 uA
xr1a raw u1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr1b u1 u2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr1c u2 vref vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2a vref t1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2b t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2c t2 vret vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, nine units below vret set 0.75 VREF for retention
xr2d vret t4 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2e t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2f t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2g t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2h t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2i t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2j t9 t10 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2k t10 t11 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V
xr2l t11 vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm unit, 3 over 15 sets 0.6 V

* Sink the amplifier bias
xmib ibn ng vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.2 units for 1 uA at 27 C

* Start the core
* Gate the pull-up with raw, so it falls to about 5 nA (28 nA fast and hot) once the core runs.
xmsua s1 raw vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack, weak enough for xmsd to win
xmsub s2 raw s1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack, weak enough for xmsd to win
xmsuc s3 raw s2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack, weak enough for xmsd to win
xmsud s raw s3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack, weak enough for xmsd to win
xmsd s ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nfet unit, releases the start-up early in the rise
xms1 pg s ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a wider one holds pg near ng for microseconds
xms2 pg s a2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, lifts the xmnc2 gate at ss and -40 C
* Hold x2 low while off, because it floats up with vin and cuts off every pmos cascode.
xmsx x2 s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to hold x2 against coupling from vin

.ends ref
