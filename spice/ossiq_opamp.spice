.subckt ossiq_opamp inp inn outp outn cmfb cm zg ibg ibc code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd vdd vss

* bias receivers
* 2/1 um unit at 5 uA, long so the tail ratio holds at low drain voltage
xmbiasg ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 um unit at 5 uA for the output sinks
xmbiasc ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail
* 72 units, 340 uA at tt, gm of the pair set by the noise budget at ss_hot on the drawn array
xmtail tail ibg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=72 mult=72 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 384/1 um in weak inversion, width and area set by thermal and flicker noise at 85 C
xminp firstn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=48 mult=48 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to minp
xminn firstp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=48 mult=48 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage loads steered by cmfb
* 9x the cmfb diode, the tail over the cmfb tail, 1.4/0.35 um to halve the gate area that sets the cmfb node pole, which limits the common-mode margin at ff_cold
xmloadn firstn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 m=18 mult=18 ad=0.406 as=0.406 pd=3.38 ps=3.38
* matched to mloadn
xmloadp firstp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 m=18 mult=18 ad=0.406 as=0.406 pd=3.38 ps=3.38

* second stage
* 60/0.25 um keeps the gate near vdd-1.0 V and the output pole high
xmdrvp outp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to mdrvp
xmdrvn outn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 42 units, 0.21 mA from the cold-holding reference
xmsinkp outp ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=42 mult=42 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to msinkp
xmsinkn outn ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=42 mult=42 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero resistor gate drivers
* the pull-up is sourced from zg, so an enabled group gets exactly the replica gate level
* gate load only, minimum size
xmgatep0 gate0 codeb0 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten0 gate0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgatep1 gate1 codeb1 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten1 gate1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgatep2 gate2 codeb2 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten2 gate2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgatep3 gate3 codeb3 zg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten3 gate3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* miller bank at outp
* each group's series switch is its zero resistor, a 1.45/0.5 um triode unit for every fixed capacitor
* unit and one of 0.725/0.5 um for every switched unit, so rz falls by a third from code 0 to code 15.
* Equal units halved it, and a fixed rz kept it, and either way the zero sat far from the second pole at
* one end of the code range in the cold or in the heat (Design failures, Phase margins over the range).
* The unit width follows the load. These are the stage 1 sizes, and the biquad amplifiers use ossiq_opamp_bq.
xmzeropf firstn zg toppf vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.5 m=16 mult=16 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmzerop1 firstn gate0 topp1 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
xmzerop2 firstn gate1 topp2 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 m=2 mult=2 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
xmzerop4 firstn gate2 topp4 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 m=4 mult=4 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
xmzerop8 firstn gate3 topp8 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 m=8 mult=8 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
* pfet assist, one 0.42/0.25 um unit per capacitor unit, well on vdd
* at ff, 85 C, 1.98 V the nfet units would need zg within 10 mV of vdd, which zbias cannot give, so they starve
* (2.2 kohm for the stage 1 fixed group). firstn sits at 1.1 V there, and the pfets take the group to 1.3 kohm.
* at every other corner firstn is at 0.85 V or lower, and they move rz by 3% at most.
xmassistpf firstn vss toppf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp1 firstn codeb0 topp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp2 firstn codeb1 topp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp4 firstn codeb2 topp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistp8 firstn codeb3 topp8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 7.7 um square, 124 fF, gm/c near 175 MHz at code 6
xcmillpf_0 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_1 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_2 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_3 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_4 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_5 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_6 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_7 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_8 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_9 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_10 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_11 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_12 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_13 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_14 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillpf_15 toppf outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp1_0 topp1 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp2_0 topp2 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp2_1 topp2 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp4_0 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp4_1 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp4_2 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp4_3 topp4 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_0 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_1 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_2 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_3 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_4 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_5 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_6 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillp8_7 topp8 outp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* miller bank at outn, as at outp
xmzeronf firstp zg topnf vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.5 m=16 mult=16 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmzeron1 firstp gate0 topn1 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
xmzeron2 firstp gate1 topn2 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 m=2 mult=2 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
xmzeron4 firstp gate2 topn4 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 m=4 mult=4 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
xmzeron8 firstp gate3 topn8 vss sky130_fd_pr__nfet_01v8 w=0.725 l=0.5 m=8 mult=8 ad=0.21025 as=0.21025 pd=2.03 ps=2.03
* pfet assist, as at outp
xmassistnf firstp vss topnf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn1 firstp codeb0 topn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn2 firstp codeb1 topn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn4 firstp codeb2 topn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmassistn8 firstp codeb3 topn8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 7.7 um square, as at outp
xcmillnf_0 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_1 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_2 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_3 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_4 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_5 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_6 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_7 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_8 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_9 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_10 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_11 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_12 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_13 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_14 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmillnf_15 topnf outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln1_0 topn1 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln2_0 topn2 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln2_1 topn2 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln4_0 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln4_1 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln4_2 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln4_3 topn4 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_0 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_1 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_2 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_3 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_4 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_5 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_6 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xcmilln8_7 topn8 outn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* off miller group holds
* weak pull-downs give an off group a defined level without loading the output
xmholdp1 topp1 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp2 topp2 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp4 topp4 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp8 topp8 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn1 topn1 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn2 topn2 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn4 topn4 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn8 topn8 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up clamp
* long device, under 1 uA so the detector rests near vss, off in power-down
xmdetload detect pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lets go once the sensed common mode passes about 0.6 V
xmdet detect cm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the driver gate below the load current
xmclampp firstn detect vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to mclampp
xmclampn firstp detect vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the detector low in power-down, where the clamps would otherwise turn the drivers on
xmdethold detect pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ossiq_opamp
