.subckt ossiq_capswitch b f g1 g2 g4 g8 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss phaselead=4.3

* phase lead, six 633 ohm legs in parallel give about 105 ohm
* one resistor for the whole bank keeps r_c*c equal to the tuned rc and so to 1/wt at every
* corner, where shares sized per group would follow the untuned rc spread (+31% to -27%)
* phaselead=4.3 um: near 1/wt of the stage 1 amplifiers, set with the resistor strings from the passband at the
* four corners. The biquad's amplifiers have larger miller units and a lower wt, so their banks take longer legs.
xrlead1 f b vss sky130_fd_pr__res_high_po w=2.85 l={phaselead}
xrlead2 f b vss sky130_fd_pr__res_high_po w=2.85 l={phaselead}
xrlead3 f b vss sky130_fd_pr__res_high_po w=2.85 l={phaselead}
xrlead4 f b vss sky130_fd_pr__res_high_po w=2.85 l={phaselead}
xrlead5 f b vss sky130_fd_pr__res_high_po w=2.85 l={phaselead}
xrlead6 f b vss sky130_fd_pr__res_high_po w=2.85 l={phaselead}

* one switch per group, n units wide, so r_on*c is equal for every group
* pfet w=20 a unit: carries the leg at ss, its well sits on f so its body bias is zero
* nfet w=4 a unit: conducts well only at ff, where the pfet is weakest

* group 1
xn1 g1 code0 f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 g1 codeb0 f f sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* group 2
xn2 g2 code1 f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 g2 codeb1 f f sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* group 4
xn4 g4 code2 f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 g4 codeb2 f f sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* group 8
xn8 g8 code3 f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8 g8 codeb3 f f sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* off group holds
* a weak pull-down gives an off group a defined level; 60 kohm or more keeps its load on the amplifier output negligible
xh1 g1 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2 g2 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4 g4 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh8 g8 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
