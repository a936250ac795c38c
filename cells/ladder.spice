* Trim ladder and tap tree
* Written by cells/ladder_gen.py, edit that instead

.subckt ladder vin vss dtop dbot fb code4 code3 code2 code1 code0 half

* Invert the select bits
xinvp_half half_n half vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, switches only during trim
xinvn_half half_n half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, switches only during trim
xinvp_code0 code0_n code0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, switches only during trim
xinvn_code0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, switches only during trim
xinvp_code1 code1_n code1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, switches only during trim
xinvn_code1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, switches only during trim
xinvp_code2 code2_n code2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, switches only during trim
xinvn_code2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, switches only during trim
xinvp_code3 code3_n code3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, switches only during trim
xinvn_code3 code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, switches only during trim
xinvp_code4 code4_n code4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, switches only during trim
xinvn_code4 code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, switches only during trim

* Stack the half steps from dbot (tap 0) to dtop (tap 64)
* Each step is one wide unit with its own contact head, so the steps stay equal
* over process and temperature. One unit is also the smallest choice, because
* below about 1.5 um the head alone exceeds 210 ohm and series units add heads.
xr0 dbot t1 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr1 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr2 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr3 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr4 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr5 t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr6 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr7 t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr8 t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr9 t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr10 t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr11 t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr12 t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr13 t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr14 t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr15 t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr16 t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr17 t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr18 t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr19 t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr20 t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr21 t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr22 t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr23 t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr24 t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr25 t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr26 t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr27 t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr28 t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr29 t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr30 t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr31 t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr32 t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr33 t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr34 t34 t35 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr35 t35 t36 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr36 t36 t37 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr37 t37 t38 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr38 t38 t39 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr39 t39 t40 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr40 t40 t41 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr41 t41 t42 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr42 t42 t43 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr43 t43 t44 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr44 t44 t45 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr45 t45 t46 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr46 t46 t47 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr47 t47 t48 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr48 t48 t49 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr49 t49 t50 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr50 t50 t51 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr51 t51 t52 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr52 t52 t53 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr53 t53 t54 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr54 t54 t55 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr55 t55 t56 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr56 t56 t57 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr57 t57 t58 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr58 t58 t59 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr59 t59 t60 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr60 t60 t61 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr61 t61 t62 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr62 t62 t63 vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body
xr63 t63 dtop vss sky130_fd_pr__res_high_po w=5.73 l=2.42 $ 210 ohm half step, 59 ohm head and 151 ohm body

* Select the tap, leaf level first
* Widths grow toward fb roughly as one over the square root of the copies per
* level, which keeps the total width least for 10 kohm in series at ss_cold.
* Note that the switches left on in unselected branches tie every tree node to
* the ladder, so fb sees the capacitance of the whole tree, not of one path.

* Switch on half
xs1_0 s1_0 half_n dbot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_1 s1_0 half t1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_2 s1_1 half_n t2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_3 s1_1 half t3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_4 s1_2 half_n t4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_5 s1_2 half t5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_6 s1_3 half_n t6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_7 s1_3 half t7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_8 s1_4 half_n t8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_9 s1_4 half t9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_10 s1_5 half_n t10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_11 s1_5 half t11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_12 s1_6 half_n t12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_13 s1_6 half t13 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_14 s1_7 half_n t14 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_15 s1_7 half t15 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_16 s1_8 half_n t16 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_17 s1_8 half t17 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_18 s1_9 half_n t18 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_19 s1_9 half t19 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_20 s1_10 half_n t20 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_21 s1_10 half t21 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_22 s1_11 half_n t22 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_23 s1_11 half t23 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_24 s1_12 half_n t24 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_25 s1_12 half t25 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_26 s1_13 half_n t26 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_27 s1_13 half t27 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_28 s1_14 half_n t28 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_29 s1_14 half t29 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_30 s1_15 half_n t30 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_31 s1_15 half t31 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_32 s1_16 half_n t32 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_33 s1_16 half t33 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_34 s1_17 half_n t34 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_35 s1_17 half t35 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_36 s1_18 half_n t36 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_37 s1_18 half t37 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_38 s1_19 half_n t38 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_39 s1_19 half t39 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_40 s1_20 half_n t40 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_41 s1_20 half t41 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_42 s1_21 half_n t42 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_43 s1_21 half t43 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_44 s1_22 half_n t44 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_45 s1_22 half t45 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_46 s1_23 half_n t46 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_47 s1_23 half t47 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_48 s1_24 half_n t48 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_49 s1_24 half t49 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_50 s1_25 half_n t50 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_51 s1_25 half t51 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_52 s1_26 half_n t52 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_53 s1_26 half t53 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_54 s1_27 half_n t54 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_55 s1_27 half t55 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_56 s1_28 half_n t56 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_57 s1_28 half t57 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_58 s1_29 half_n t58 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_59 s1_29 half t59 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_60 s1_30 half_n t60 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_61 s1_30 half t61 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_62 s1_31 half_n t62 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies
xs1_63 s1_31 half t63 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.9 kohm at ss_cold, narrowest as the leaf level has 64 copies

* Switch on code0
xs2_0 s2_0 code0_n s1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_1 s2_0 code0 s1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_2 s2_1 code0_n s1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_3 s2_1 code0 s1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_4 s2_2 code0_n s1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_5 s2_2 code0 s1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_6 s2_3 code0_n s1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_7 s2_3 code0 s1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_8 s2_4 code0_n s1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_9 s2_4 code0 s1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_10 s2_5 code0_n s1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_11 s2_5 code0 s1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_12 s2_6 code0_n s1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_13 s2_6 code0 s1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_14 s2_7 code0_n s1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_15 s2_7 code0 s1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_16 s2_8 code0_n s1_16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_17 s2_8 code0 s1_17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_18 s2_9 code0_n s1_18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_19 s2_9 code0 s1_19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_20 s2_10 code0_n s1_20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_21 s2_10 code0 s1_21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_22 s2_11 code0_n s1_22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_23 s2_11 code0 s1_23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_24 s2_12 code0_n s1_24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_25 s2_12 code0 s1_25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_26 s2_13 code0_n s1_26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_27 s2_13 code0 s1_27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_28 s2_14 code0_n s1_28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_29 s2_14 code0 s1_29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_30 s2_15 code0_n s1_30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies
xs2_31 s2_15 code0 s1_31 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kohm at ss_cold, 32 copies

* Switch on code1
xs3_0 s3_0 code1_n s2_0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_1 s3_0 code1 s2_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_2 s3_1 code1_n s2_2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_3 s3_1 code1 s2_3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_4 s3_2 code1_n s2_4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_5 s3_2 code1 s2_5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_6 s3_3 code1_n s2_6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_7 s3_3 code1 s2_7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_8 s3_4 code1_n s2_8 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_9 s3_4 code1 s2_9 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_10 s3_5 code1_n s2_10 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_11 s3_5 code1 s2_11 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_12 s3_6 code1_n s2_12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_13 s3_6 code1 s2_13 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_14 s3_7 code1_n s2_14 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies
xs3_15 s3_7 code1 s2_15 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.4 kohm at ss_cold, 16 copies

* Switch on code2
xs4_0 s4_0 code2_n s3_0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_1 s4_0 code2 s3_1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_2 s4_1 code2_n s3_2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_3 s4_1 code2 s3_3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_4 s4_2 code2_n s3_4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_5 s4_2 code2 s3_5 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_6 s4_3 code2_n s3_6 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies
xs4_7 s4_3 code2 s3_7 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 kohm at ss_cold, 8 copies

* Switch on code3
xs5_0 s5_0 code3_n s4_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.84 kohm at ss_cold, 4 copies
xs5_1 s5_0 code3 s4_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.84 kohm at ss_cold, 4 copies
xs5_2 s5_1 code3_n s4_2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.84 kohm at ss_cold, 4 copies
xs5_3 s5_1 code3 s4_3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.84 kohm at ss_cold, 4 copies

* Switch on code4
xs6_0 fb code4_n s5_0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.67 kohm at ss_cold, widest as only 2 copies load fb
xs6_1 fb code4 s5_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.67 kohm at ss_cold, widest as only 2 copies load fb

.ends ladder
