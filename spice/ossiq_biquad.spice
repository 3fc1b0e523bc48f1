.subckt ossiq_biquad inip inin inqp inqn vg1ip vg1in vg1qp vg1qn out1ip out1in out1qp out1qn vg2ip vg2in vg2qp vg2qn out2ip out2in out2qp out2qn vss
* unit 2.85 um wide: kit drawn width keeps head mismatch low
* cross-coupling units 4.83 um long (about 693 ohm at tt) set the centre. Every other unit is
* 4.55 um, 5.8% shorter, which widens the band by what the amplifiers take from it, so the
* ratio of bandwidth to centre is 0.6 within 2.2% at the locked corners on the drawn array.

* int1 input, 10 units
xr1_ip_1 inip r1_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_2 r1_ip_1 r1_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_3 r1_ip_2 r1_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_4 r1_ip_3 r1_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_5 r1_ip_4 r1_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_6 r1_ip_5 r1_ip_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_7 r1_ip_6 r1_ip_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_8 r1_ip_7 r1_ip_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_9 r1_ip_8 r1_ip_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_ip_10 r1_ip_9 vg1ip vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_1 inin r1_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_2 r1_in_1 r1_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_3 r1_in_2 r1_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_4 r1_in_3 r1_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_5 r1_in_4 r1_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_6 r1_in_5 r1_in_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_7 r1_in_6 r1_in_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_8 r1_in_7 r1_in_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_9 r1_in_8 r1_in_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_in_10 r1_in_9 vg1in vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_1 inqp r1_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_2 r1_qp_1 r1_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_3 r1_qp_2 r1_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_4 r1_qp_3 r1_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_5 r1_qp_4 r1_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_6 r1_qp_5 r1_qp_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_7 r1_qp_6 r1_qp_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_8 r1_qp_7 r1_qp_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_9 r1_qp_8 r1_qp_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qp_10 r1_qp_9 vg1qp vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_1 inqn r1_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_2 r1_qn_1 r1_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_3 r1_qn_2 r1_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_4 r1_qn_3 r1_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_5 r1_qn_4 r1_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_6 r1_qn_5 r1_qn_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_7 r1_qn_6 r1_qn_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_8 r1_qn_7 r1_qn_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_9 r1_qn_8 r1_qn_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr1_qn_10 r1_qn_9 vg1qn vss sky130_fd_pr__res_high_po w=2.85 l=4.55

* int1 damping, 10 units
xr2_ip_1 out1ip r2_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_2 r2_ip_1 r2_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_3 r2_ip_2 r2_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_4 r2_ip_3 r2_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_5 r2_ip_4 r2_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_6 r2_ip_5 r2_ip_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_7 r2_ip_6 r2_ip_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_8 r2_ip_7 r2_ip_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_9 r2_ip_8 r2_ip_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_ip_10 r2_ip_9 vg1ip vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_1 out1in r2_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_2 r2_in_1 r2_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_3 r2_in_2 r2_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_4 r2_in_3 r2_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_5 r2_in_4 r2_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_6 r2_in_5 r2_in_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_7 r2_in_6 r2_in_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_8 r2_in_7 r2_in_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_9 r2_in_8 r2_in_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_in_10 r2_in_9 vg1in vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_1 out1qp r2_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_2 r2_qp_1 r2_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_3 r2_qp_2 r2_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_4 r2_qp_3 r2_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_5 r2_qp_4 r2_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_6 r2_qp_5 r2_qp_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_7 r2_qp_6 r2_qp_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_8 r2_qp_7 r2_qp_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_9 r2_qp_8 r2_qp_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qp_10 r2_qp_9 vg1qp vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_1 out1qn r2_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_2 r2_qn_1 r2_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_3 r2_qn_2 r2_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_4 r2_qn_3 r2_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_5 r2_qn_4 r2_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_6 r2_qn_5 r2_qn_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_7 r2_qn_6 r2_qn_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_8 r2_qn_7 r2_qn_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_9 r2_qn_8 r2_qn_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr2_qn_10 r2_qn_9 vg1qn vss sky130_fd_pr__res_high_po w=2.85 l=4.55

* int2 to int1, inverted by crossing the pair
xr4_ip_1 out2in r4_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_2 r4_ip_1 r4_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_3 r4_ip_2 r4_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_4 r4_ip_3 r4_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_5 r4_ip_4 r4_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_6 r4_ip_5 r4_ip_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_7 r4_ip_6 r4_ip_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_8 r4_ip_7 r4_ip_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_9 r4_ip_8 r4_ip_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_ip_10 r4_ip_9 vg1ip vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_1 out2ip r4_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_2 r4_in_1 r4_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_3 r4_in_2 r4_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_4 r4_in_3 r4_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_5 r4_in_4 r4_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_6 r4_in_5 r4_in_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_7 r4_in_6 r4_in_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_8 r4_in_7 r4_in_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_9 r4_in_8 r4_in_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_in_10 r4_in_9 vg1in vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_1 out2qn r4_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_2 r4_qp_1 r4_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_3 r4_qp_2 r4_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_4 r4_qp_3 r4_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_5 r4_qp_4 r4_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_6 r4_qp_5 r4_qp_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_7 r4_qp_6 r4_qp_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_8 r4_qp_7 r4_qp_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_9 r4_qp_8 r4_qp_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qp_10 r4_qp_9 vg1qp vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_1 out2qp r4_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_2 r4_qn_1 r4_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_3 r4_qn_2 r4_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_4 r4_qn_3 r4_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_5 r4_qn_4 r4_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_6 r4_qn_5 r4_qn_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_7 r4_qn_6 r4_qn_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_8 r4_qn_7 r4_qn_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_9 r4_qn_8 r4_qn_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr4_qn_10 r4_qn_9 vg1qn vss sky130_fd_pr__res_high_po w=2.85 l=4.55

* int1 to int2, 10 units
xr3_ip_1 out1ip r3_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_2 r3_ip_1 r3_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_3 r3_ip_2 r3_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_4 r3_ip_3 r3_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_5 r3_ip_4 r3_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_6 r3_ip_5 r3_ip_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_7 r3_ip_6 r3_ip_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_8 r3_ip_7 r3_ip_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_9 r3_ip_8 r3_ip_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_ip_10 r3_ip_9 vg2ip vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_1 out1in r3_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_2 r3_in_1 r3_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_3 r3_in_2 r3_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_4 r3_in_3 r3_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_5 r3_in_4 r3_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_6 r3_in_5 r3_in_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_7 r3_in_6 r3_in_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_8 r3_in_7 r3_in_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_9 r3_in_8 r3_in_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_in_10 r3_in_9 vg2in vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_1 out1qp r3_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_2 r3_qp_1 r3_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_3 r3_qp_2 r3_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_4 r3_qp_3 r3_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_5 r3_qp_4 r3_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_6 r3_qp_5 r3_qp_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_7 r3_qp_6 r3_qp_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_8 r3_qp_7 r3_qp_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_9 r3_qp_8 r3_qp_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qp_10 r3_qp_9 vg2qp vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_1 out1qn r3_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_2 r3_qn_1 r3_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_3 r3_qn_2 r3_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_4 r3_qn_3 r3_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_5 r3_qn_4 r3_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_6 r3_qn_5 r3_qn_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_7 r3_qn_6 r3_qn_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_8 r3_qn_7 r3_qn_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_9 r3_qn_8 r3_qn_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xr3_qn_10 r3_qn_9 vg2qn vss sky130_fd_pr__res_high_po w=2.85 l=4.55

* int1 cross coupling, 6 units
xrx1_ip_1 out1qp rx1_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_ip_2 rx1_ip_1 rx1_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_ip_3 rx1_ip_2 rx1_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_ip_4 rx1_ip_3 rx1_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_ip_5 rx1_ip_4 rx1_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_ip_6 rx1_ip_5 vg1ip vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_in_1 out1qn rx1_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_in_2 rx1_in_1 rx1_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_in_3 rx1_in_2 rx1_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_in_4 rx1_in_3 rx1_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_in_5 rx1_in_4 rx1_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_in_6 rx1_in_5 vg1in vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qp_1 out1in rx1_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qp_2 rx1_qp_1 rx1_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qp_3 rx1_qp_2 rx1_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qp_4 rx1_qp_3 rx1_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qp_5 rx1_qp_4 rx1_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qp_6 rx1_qp_5 vg1qp vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qn_1 out1ip rx1_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qn_2 rx1_qn_1 rx1_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qn_3 rx1_qn_2 rx1_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qn_4 rx1_qn_3 rx1_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qn_5 rx1_qn_4 rx1_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx1_qn_6 rx1_qn_5 vg1qn vss sky130_fd_pr__res_high_po w=2.85 l=4.83

* int2 cross coupling, 6 units
xrx2_ip_1 out2qp rx2_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_ip_2 rx2_ip_1 rx2_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_ip_3 rx2_ip_2 rx2_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_ip_4 rx2_ip_3 rx2_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_ip_5 rx2_ip_4 rx2_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_ip_6 rx2_ip_5 vg2ip vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_in_1 out2qn rx2_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_in_2 rx2_in_1 rx2_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_in_3 rx2_in_2 rx2_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_in_4 rx2_in_3 rx2_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_in_5 rx2_in_4 rx2_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_in_6 rx2_in_5 vg2in vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qp_1 out2in rx2_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qp_2 rx2_qp_1 rx2_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qp_3 rx2_qp_2 rx2_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qp_4 rx2_qp_3 rx2_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qp_5 rx2_qp_4 rx2_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qp_6 rx2_qp_5 vg2qp vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qn_1 out2ip rx2_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qn_2 rx2_qn_1 rx2_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qn_3 rx2_qn_2 rx2_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qn_4 rx2_qn_3 rx2_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qn_5 rx2_qn_4 rx2_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx2_qn_6 rx2_qn_5 vg2qn vss sky130_fd_pr__res_high_po w=2.85 l=4.83
.ends
