.subckt ossiq_atest atest t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 sel0 sel1 sel2 sel3 vdd vss

* select complements
* minimum inverters, the select is static while a tap is read
xinvp0 selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 selb0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 selb1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 selb2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 selb3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolation resistors
* 20 kohm, the same unit on every tap, so the divider into the pad cancels in a difference of two readings
xriso1 t1 r1 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso2 t2 r2 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso3 t3 r3 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso4 t4 r4 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso5 t5 r5 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso6 t6 r6 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso7 t7 r7 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso8 t8 r8 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso9 t9 r9 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso10 t10 r10 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso11 t11 r11 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso12 t12 r12 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso13 t13 r13 vss sky130_fd_pr__res_high_po w=1.41 l=88
xriso14 t14 r14 vss sky130_fd_pr__res_high_po w=1.41 l=88

* select tree
* every path from a tap to the pad crosses one transmission gate at each of the four levels, so all
* paths have the same resistance. Leaves 0 and 15 are left out, which makes those codes off.
* each pfet has its own n-well, tied to its tap side while it is on and to vdd while it is off. With the
* well on vdd a pfet at 1.0 V is near threshold at ss, -40 C, 1.62 V (216 kohm for the four levels at 8 um).
* 60 um pfets give 28 kohm from tap to pad there. Wider ones add junction capacitance that moves the
* pad reading at 5 MHz by more than the pad's own RC allows for.
* 8 um nfets carry the bias tap at about 0.73 V, where the pfet is off.
* well ties (t) and pull-ups (u) carry leakage only, so they are minimum size.

* off leaves
* codes 0 and 15 reach the missing leaves under a0 and a7, which are pulled to vss there, so the
* leakage of the neighbouring off switch cannot reach the pad (10 nA at ff, 85 C)
xoff0 a0 selb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff15 a7 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a pfet tie cannot pull its well down to a grounded leaf, so the six wells on the paths up from a0
* and a7 also have a minimum nfet tie (tn) gated like the level's nfet. Without it those wells float
* on leakage alone (0.01 to 0.14 V, about 12 Gohm at ff_cold) and no operating point guess fits them.

* level 1, sel0
xs0_1n r1 sel0 a0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_1p r1 selb0 a0 ws0_1 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_1t ws0_1 selb0 r1 ws0_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_1u ws0_1 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_2n r2 selb0 a1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_2p r2 sel0 a1 ws0_2 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_2t ws0_2 sel0 r2 ws0_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_2u ws0_2 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_3n r3 sel0 a1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_3p r3 selb0 a1 ws0_3 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_3t ws0_3 selb0 r3 ws0_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_3u ws0_3 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_4n r4 selb0 a2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_4p r4 sel0 a2 ws0_4 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_4t ws0_4 sel0 r4 ws0_4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_4u ws0_4 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_5n r5 sel0 a2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_5p r5 selb0 a2 ws0_5 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_5t ws0_5 selb0 r5 ws0_5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_5u ws0_5 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_6n r6 selb0 a3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_6p r6 sel0 a3 ws0_6 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_6t ws0_6 sel0 r6 ws0_6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_6u ws0_6 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_7n r7 sel0 a3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_7p r7 selb0 a3 ws0_7 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_7t ws0_7 selb0 r7 ws0_7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_7u ws0_7 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_8n r8 selb0 a4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_8p r8 sel0 a4 ws0_8 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_8t ws0_8 sel0 r8 ws0_8 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_8u ws0_8 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_9n r9 sel0 a4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_9p r9 selb0 a4 ws0_9 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_9t ws0_9 selb0 r9 ws0_9 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_9u ws0_9 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_10n r10 selb0 a5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_10p r10 sel0 a5 ws0_10 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_10t ws0_10 sel0 r10 ws0_10 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_10u ws0_10 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_11n r11 sel0 a5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_11p r11 selb0 a5 ws0_11 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_11t ws0_11 selb0 r11 ws0_11 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_11u ws0_11 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_12n r12 selb0 a6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_12p r12 sel0 a6 ws0_12 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_12t ws0_12 sel0 r12 ws0_12 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_12u ws0_12 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_13n r13 sel0 a6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_13p r13 selb0 a6 ws0_13 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_13t ws0_13 selb0 r13 ws0_13 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_13u ws0_13 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_14n r14 selb0 a7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0_14p r14 sel0 a7 ws0_14 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0_14t ws0_14 sel0 r14 ws0_14 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_14u ws0_14 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 2, sel1
xs1_0n a0 selb1 b0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_0p a0 sel1 b0 ws1_0 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_0t ws1_0 sel1 a0 ws1_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_0u ws1_0 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_0tn ws1_0 selb1 a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1n a1 sel1 b0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_1p a1 selb1 b0 ws1_1 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_1t ws1_1 selb1 a1 ws1_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1u ws1_1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_2n a2 selb1 b1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_2p a2 sel1 b1 ws1_2 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_2t ws1_2 sel1 a2 ws1_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_2u ws1_2 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_3n a3 sel1 b1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_3p a3 selb1 b1 ws1_3 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_3t ws1_3 selb1 a3 ws1_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_3u ws1_3 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_4n a4 selb1 b2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_4p a4 sel1 b2 ws1_4 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_4t ws1_4 sel1 a4 ws1_4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_4u ws1_4 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_5n a5 sel1 b2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_5p a5 selb1 b2 ws1_5 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_5t ws1_5 selb1 a5 ws1_5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_5u ws1_5 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_6n a6 selb1 b3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_6p a6 sel1 b3 ws1_6 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_6t ws1_6 sel1 a6 ws1_6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_6u ws1_6 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7n a7 sel1 b3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_7p a7 selb1 b3 ws1_7 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_7t ws1_7 selb1 a7 ws1_7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7u ws1_7 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7tn ws1_7 sel1 a7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 3, sel2
xs2_0n b0 selb2 c0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2_0p b0 sel2 c0 ws2_0 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_0t ws2_0 sel2 b0 ws2_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0u ws2_0 selb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0tn ws2_0 selb2 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1n b1 sel2 c0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2_1p b1 selb2 c0 ws2_1 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_1t ws2_1 selb2 b1 ws2_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1u ws2_1 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_2n b2 selb2 c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2_2p b2 sel2 c1 ws2_2 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_2t ws2_2 sel2 b2 ws2_2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_2u ws2_2 selb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3n b3 sel2 c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2_3p b3 selb2 c1 ws2_3 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_3t ws2_3 selb2 b3 ws2_3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3u ws2_3 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3tn ws2_3 sel2 b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 4, sel3
xs3_0n c0 selb3 atest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3_0p c0 sel3 atest ws3_0 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3_0t ws3_0 sel3 c0 ws3_0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_0u ws3_0 selb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_0tn ws3_0 selb3 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1n c1 sel3 atest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3_1p c1 selb3 atest ws3_1 sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3_1t ws3_1 selb3 c1 ws3_1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1u ws3_1 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1tn ws3_1 sel3 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ossiq_atest
