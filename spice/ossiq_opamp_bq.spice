.subckt ossiq_opamp_bq inp inn outp outn cmfb cm zg ibg ibc code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd vdd vss

* every device as in ossiq_opamp except the zero resistors and the miller units

* bias receivers
xmbiasg ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbiasc ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail
xmtail tail ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=72 mult=72 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminp firstn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=48 mult=48 ad=2.32 as=2.32 pd=16.58 ps=16.58
xminn firstp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=48 mult=48 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage loads steered by cmfb
xmloadn firstn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 m=18 mult=18 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmloadp firstp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 m=18 mult=18 ad=0.406 as=0.406 pd=3.38 ps=3.38

* second stage
xmdrvp outp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdrvn outn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsinkp outp ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=42 mult=42 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsinkn outn ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=42 mult=42 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero resistor gate drivers
xmgatep0 gate0 codeb0 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten0 gate0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgatep1 gate1 codeb1 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten1 gate1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgatep2 gate2 codeb2 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten2 gate2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgatep3 gate3 codeb3 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten3 gate3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* miller bank at outp
* zero resistor units of 1.2/0.5 um (fixed group) and 0.6/0.5 um (switched units), in place of
* the 1.45 um and 0.725 um of stage 1
xmzeropf firstn zg toppf vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 m=16 mult=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmzerop1 firstn gate0 topp1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmzerop2 firstn gate1 topp2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmzerop4 firstn gate2 topp4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=4 mult=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmzerop8 firstn gate3 topp8 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* pfet assist
xmassistpf firstn vss toppf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp1 firstn codeb0 topp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp2 firstn codeb1 topp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp4 firstn codeb2 topp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp8 firstn codeb3 topp8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 9.5 um square, against 7.7 um in stage 1
xcmillpf_0 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_1 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_2 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_3 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_4 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_5 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_6 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_7 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_8 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_9 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_10 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_11 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_12 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_13 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_14 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillpf_15 toppf outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp1_0 topp1 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp2_0 topp2 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp2_1 topp2 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp4_0 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp4_1 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp4_2 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp4_3 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_0 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_1 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_2 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_3 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_4 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_5 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_6 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillp8_7 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* miller bank at outn, as at outp
xmzeronf firstp zg topnf vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 m=16 mult=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmzeron1 firstp gate0 topn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmzeron2 firstp gate1 topn2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmzeron4 firstp gate2 topn4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=4 mult=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmzeron8 firstp gate3 topn8 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* pfet assist
xmassistnf firstp vss topnf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn1 firstp codeb0 topn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn2 firstp codeb1 topn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn4 firstp codeb2 topn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn8 firstp codeb3 topn8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 9.5 um square
xcmillnf_0 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_1 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_2 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_3 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_4 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_5 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_6 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_7 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_8 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_9 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_10 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_11 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_12 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_13 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_14 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmillnf_15 topnf outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln1_0 topn1 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln2_0 topn2 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln2_1 topn2 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln4_0 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln4_1 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln4_2 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln4_3 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_0 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_1 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_2 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_3 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_4 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_5 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_6 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmilln8_7 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* off miller group holds
xmholdp1 topp1 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp2 topp2 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp4 topp4 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp8 topp8 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn1 topn1 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn2 topn2 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn4 topn4 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn8 topn8 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up clamp
xmdetload detect pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet detect cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclampp firstn detect vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclampn firstp detect vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdethold detect pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ossiq_opamp_bq
