.subckt ossiq_replica ren trial0 trial1 trial2 trial3 trialb0 trialb1 trialb2 trialb3 rclk vdd vss
* charge balance: once a period the bank, reset to vss, takes c*vdd/8 from the integrator's input,
* and a current of (vdd/8)/r puts it back, so t = r*c. The integrator keeps integrating while the
* comparator and the pulse logic decide, so their delay shifts every edge alike and leaves the period.

* enable
* logic at l=0.5 keeps the leakage with ren low under 1 nA at ff, 85 C, where l=0.15 leaked 0.4 uA
xpen renb ren vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnen renb ren vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ratio references, eight equal units, vx and vr both at 1/8 of the supply
xpdiv dtop renb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdiv1 dtop d1 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv2 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv3 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv4 d3 d4 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv5 d4 d5 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv6 d5 d6 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv7 d6 d7 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrdiv8 d7 vss vss sky130_fd_pr__res_high_po w=0.69 l=392
* vx and vr are the same tap, each through its own unit so that a kick on one stays off the other
xrvx d7 vx vss sky130_fd_pr__res_high_po w=1.41 l=88
xrvr d7 vr vss sky130_fd_pr__res_high_po w=0.69 l=392
xcvx vx vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcvr vr vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

* bias, about 1 uA through 7 long units
xpbias btop renb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbias1 btop rb1 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrbias2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrbias3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrbias4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrbias5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrbias6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrbias7 rb6 nb vss sky130_fd_pr__res_high_po w=0.69 l=392
xnbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboff nb renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpb pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboff pb ren vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrator, pmos pair at vx, nmos second stage; the current into vg makes vo fall
* the packet is c*vg when the dump switch opens, so vg's lag behind vx counts in full. 28 uA in the
* pair and 0.7 pF of miller capacitance hold it to about 2 mV at tt, where 1.8 uA and 1.4 pF gave 15 mV
xpatail ta pb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpa1 d1a vg ta vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpa2 o1a vx ta vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xna1 d1a d1a vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna2 o1a d1a vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the second stage sources the packet's jump with its load current alone; 28 uA against the 3 uA
* of the current into vg leaves most of the shortest period for settling
xna3 vo o1a vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpa4 vo pb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcca o1a vo sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xnaoff o1a renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnvooff vo renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnvgoff vg renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating capacitor, 12 units: the largest packet (code 15, 1.98 V) moves vo by 0.6 V
xcint1 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint2 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint3 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint4 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint5 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint6 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint7 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint8 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint9 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint10 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint11 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcint12 vg vo sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

* current, vr across r, mirrored into vg by long pmos
xpbtail tb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 d1b r tb vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb2 o1b vr tb vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb1 d1b d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 o1b d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3 gf o1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb4 gf pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccb o1b gf sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xnboff1 o1b renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnboff2 gf renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf pm gf r vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2 vg pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmoff pm ren vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* r, 103 units of the cross-coupling resistor in series, about 70 kohm, so that code 6 runs near 1 us
xr1 r rr1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr8 rr7 rr8 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr9 rr8 rr9 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr10 rr9 rr10 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr11 rr10 rr11 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr12 rr11 rr12 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr13 rr12 rr13 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr14 rr13 rr14 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr15 rr14 rr15 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr16 rr15 rr16 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr17 rr16 rr17 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr18 rr17 rr18 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr19 rr18 rr19 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr20 rr19 rr20 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr21 rr20 rr21 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr22 rr21 rr22 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr23 rr22 rr23 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr24 rr23 rr24 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr25 rr24 rr25 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr26 rr25 rr26 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr27 rr26 rr27 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr28 rr27 rr28 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr29 rr28 rr29 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr30 rr29 rr30 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr31 rr30 rr31 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr32 rr31 rr32 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr33 rr32 rr33 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr34 rr33 rr34 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr35 rr34 rr35 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr36 rr35 rr36 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr37 rr36 rr37 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr38 rr37 rr38 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr39 rr38 rr39 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr40 rr39 rr40 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr41 rr40 rr41 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr42 rr41 rr42 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr43 rr42 rr43 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr44 rr43 rr44 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr45 rr44 rr45 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr46 rr45 rr46 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr47 rr46 rr47 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr48 rr47 rr48 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr49 rr48 rr49 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr50 rr49 rr50 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr51 rr50 rr51 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr52 rr51 rr52 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr53 rr52 rr53 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr54 rr53 rr54 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr55 rr54 rr55 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr56 rr55 rr56 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr57 rr56 rr57 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr58 rr57 rr58 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr59 rr58 rr59 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr60 rr59 rr60 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr61 rr60 rr61 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr62 rr61 rr62 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr63 rr62 rr63 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr64 rr63 rr64 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr65 rr64 rr65 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr66 rr65 rr66 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr67 rr66 rr67 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr68 rr67 rr68 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr69 rr68 rr69 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr70 rr69 rr70 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr71 rr70 rr71 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr72 rr71 rr72 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr73 rr72 rr73 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr74 rr73 rr74 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr75 rr74 rr75 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr76 rr75 rr76 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr77 rr76 rr77 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr78 rr77 rr78 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr79 rr78 rr79 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr80 rr79 rr80 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr81 rr80 rr81 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr82 rr81 rr82 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr83 rr82 rr83 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr84 rr83 rr84 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr85 rr84 rr85 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr86 rr85 rr86 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr87 rr86 rr87 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr88 rr87 rr88 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr89 rr88 rr89 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr90 rr89 rr90 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr91 rr90 rr91 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr92 rr91 rr92 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr93 rr92 rr93 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr94 rr93 rr94 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr95 rr94 rr95 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr96 rr95 rr96 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr97 rr96 rr97 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr98 rr97 rr98 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr99 rr98 rr99 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr100 rr99 rr100 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr101 rr100 rr101 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr102 rr101 rr102 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xr103 rr102 vss vss sky130_fd_pr__res_high_po w=2.85 l=4.83

* replica bank, 14 fixed units and a series pair give 14.5
xcf1 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf2 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf3 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf4 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf5 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf6 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf7 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf8 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf9 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf10 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf11 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf12 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf13 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf14 ct vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xch1 ct half sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xch2 half vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
* an off device gives the middle of the pair a DC path for the operating point
xnhalf half vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switches as in the bank, the nmos of each unit alone because ct never leaves the lowest 1/8 of the supply

* group 1
xc1_1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xnsw1 g1 trial0 ct vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold1 g1 trialb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 2
xc2_1 g2 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc2_2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xnsw2 g2 trial1 ct vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold2 g2 trialb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 4
xc4_1 g4 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc4_2 g4 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc4_3 g4 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc4_4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xnsw4 g4 trial2 ct vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold4 g4 trialb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 8
xc8_1 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_2 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_3 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_4 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_5 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_6 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_7 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_8 g8 vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xnsw8 g8 trial3 ct vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhold8 g8 trialb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump and reset switches
xndump ct s1 vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnreset ct s2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator, t high while vo is under the threshold and ren is high
xpc1 cm vo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc2 t renb cm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnc1 t vo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc2 t renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc3 tn t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc3 tn t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset pulse, about 40 ns, then held off for about 400 ns by the slow discharge of db. A start
* with vo at its lower rail, where t stays high, gets a packet every 440 ns. A normal trip gets one
* packet alone, because vo leaves the threshold well within the hold-off, and a second packet
* taken before vg settles would be short.
xpd1 da p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd1 da p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 db da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd1 dbn de vss sky130_fd_pr__res_high_po w=0.69 l=392
xnd2 df da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd2 db df1 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd3 df1 df2 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd4 df2 df3 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd5 df3 df4 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd6 df4 df5 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd7 df5 df6 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd8 df6 df7 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd9 df7 df8 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrd10 df8 df vss sky130_fd_pr__res_high_po w=0.69 l=392
xcd db vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xce de vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpd3 dbn db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd3 dbn db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 pdel de vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd4 pdel de vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp1 pm1 tn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpp2 p pdel pm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp1 p tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2 p pdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* break before make
xpq1 pdn p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnq1 pdn p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq2 pd pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnq2 pd pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo1 o1 p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpo2 o2 pd o1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpo3 s1 renb o2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xno1 s1 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno2 s1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno3 s1 renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa5 x p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa6 x pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna5 x p xm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna6 xm pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa7 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna7 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 rm xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpr2 s2n renb rm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnr1 s2n xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2 s2n renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2 s2 s2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns2 s2 s2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, t stretched by about 170 ns so that a 16 MHz sampler never misses it
xpst st tn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnst st tn sr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst1 sr sr1 vss sky130_fd_pr__res_high_po w=0.69 l=392
xrst2 sr1 vss vss sky130_fd_pr__res_high_po w=0.69 l=392
xcst st vss sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xpsb sb st vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsb sb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo4 om sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo5 rclk renb om vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno4 rclk sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno5 rclk renb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
