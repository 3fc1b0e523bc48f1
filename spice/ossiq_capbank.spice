.subckt ossiq_capbank a b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss
* unit 18.315 um square: 0.682 pF with the kit's edge term, 15 fixed units; 21 units (code 6) give 14.3 pF at tt

* fixed
xcf1 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf2 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf3 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf4 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf5 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf6 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf7 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf8 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf9 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf10 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf11 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf12 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf13 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf14 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xcf15 f a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

* group 1
xc1_1 g1 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

* group 2
xc2_1 g2 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc2_2 g2 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

* group 4
xc4_1 g4 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc4_2 g4 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc4_3 g4 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc4_4 g4 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

* group 8
xc8_1 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_2 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_3 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_4 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_5 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_6 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_7 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315
xc8_8 g8 a sky130_fd_pr__cap_mim_m3_1 w=18.315 l=18.315

xswitch b f g1 g2 g4 g8 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch
.ends
