.subckt ossiq_stage1 inip inin inqp inqn vgip vgin vgqp vgqn outip outin outqp outqn vss
* unit 2.85 um wide: kit drawn width keeps head mismatch low
* cross-coupling units 4.83 um long (about 693 ohm at tt) set the centre. The feedback units are
* 4.55 um, 5.8% shorter, which widens the band by what the amplifiers take from it, so the
* ratio of bandwidth to centre is 0.6 within 2.2% at the locked corners on the drawn array.

* input, 5 units of 4.40 um, 3% shorter than the feedback units: +0.23 dB of gain, which the
* switches and amplifiers take back (5.8 to 6.0 dB at the locked corners)
xrin_ip_1 inip rin_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_ip_2 rin_ip_1 rin_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_ip_3 rin_ip_2 rin_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_ip_4 rin_ip_3 rin_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_ip_5 rin_ip_4 vgip vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_in_1 inin rin_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_in_2 rin_in_1 rin_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_in_3 rin_in_2 rin_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_in_4 rin_in_3 rin_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_in_5 rin_in_4 vgin vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qp_1 inqp rin_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qp_2 rin_qp_1 rin_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qp_3 rin_qp_2 rin_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qp_4 rin_qp_3 rin_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qp_5 rin_qp_4 vgqp vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qn_1 inqn rin_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qn_2 rin_qn_1 rin_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qn_3 rin_qn_2 rin_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qn_4 rin_qn_3 rin_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.40
xrin_qn_5 rin_qn_4 vgqn vss sky130_fd_pr__res_high_po w=2.85 l=4.40

* feedback, 10 units
xrf_ip_1 outip rf_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_2 rf_ip_1 rf_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_3 rf_ip_2 rf_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_4 rf_ip_3 rf_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_5 rf_ip_4 rf_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_6 rf_ip_5 rf_ip_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_7 rf_ip_6 rf_ip_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_8 rf_ip_7 rf_ip_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_9 rf_ip_8 rf_ip_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_ip_10 rf_ip_9 vgip vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_1 outin rf_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_2 rf_in_1 rf_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_3 rf_in_2 rf_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_4 rf_in_3 rf_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_5 rf_in_4 rf_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_6 rf_in_5 rf_in_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_7 rf_in_6 rf_in_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_8 rf_in_7 rf_in_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_9 rf_in_8 rf_in_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_in_10 rf_in_9 vgin vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_1 outqp rf_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_2 rf_qp_1 rf_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_3 rf_qp_2 rf_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_4 rf_qp_3 rf_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_5 rf_qp_4 rf_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_6 rf_qp_5 rf_qp_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_7 rf_qp_6 rf_qp_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_8 rf_qp_7 rf_qp_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_9 rf_qp_8 rf_qp_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qp_10 rf_qp_9 vgqp vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_1 outqn rf_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_2 rf_qn_1 rf_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_3 rf_qn_2 rf_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_4 rf_qn_3 rf_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_5 rf_qn_4 rf_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_6 rf_qn_5 rf_qn_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_7 rf_qn_6 rf_qn_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_8 rf_qn_7 rf_qn_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_9 rf_qn_8 rf_qn_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.55
xrf_qn_10 rf_qn_9 vgqn vss sky130_fd_pr__res_high_po w=2.85 l=4.55

* cross coupling, 6 units
xrx_ip_1 outqp rx_ip_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_ip_2 rx_ip_1 rx_ip_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_ip_3 rx_ip_2 rx_ip_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_ip_4 rx_ip_3 rx_ip_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_ip_5 rx_ip_4 rx_ip_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_ip_6 rx_ip_5 vgip vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_in_1 outqn rx_in_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_in_2 rx_in_1 rx_in_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_in_3 rx_in_2 rx_in_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_in_4 rx_in_3 rx_in_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_in_5 rx_in_4 rx_in_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_in_6 rx_in_5 vgin vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qp_1 outin rx_qp_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qp_2 rx_qp_1 rx_qp_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qp_3 rx_qp_2 rx_qp_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qp_4 rx_qp_3 rx_qp_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qp_5 rx_qp_4 rx_qp_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qp_6 rx_qp_5 vgqp vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qn_1 outip rx_qn_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qn_2 rx_qn_1 rx_qn_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qn_3 rx_qn_2 rx_qn_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qn_4 rx_qn_3 rx_qn_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qn_5 rx_qn_4 rx_qn_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.83
xrx_qn_6 rx_qn_5 vgqn vss sky130_fd_pr__res_high_po w=2.85 l=4.83
.ends
