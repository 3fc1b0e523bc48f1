* ossiq_core: stage 1, biquad, bias, input short and test mux

.include ossiq_capbank.spice
.include ossiq_amp.spice

.subckt ossiq_core vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 pd

* input short
xshort inip inin inqp inqn short vdd vss ossiq_inshort

* stage 1 network and its banks
xs1 inip inin inqp inqn s1vgip s1vgin s1vgqp s1vgqn s1ip s1in s1qp s1qn vss ossiq_stage1
xs1cip s1ip s1vgip code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
xs1cin s1in s1vgin code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
xs1cqp s1qp s1vgqp code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
xs1cqn s1qn s1vgqn code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank

* stage 1 amplifiers
xa1 s1vgin s1vgip s1ip s1in vcm ig1a ig1b ic1a ic1b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss ossiq_amp
xa2 s1vgqn s1vgqp s1qp s1qn vcm ig2a ig2b ic2a ic2b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss ossiq_amp

* biquad network
xbq s1ip s1in s1qp s1qn b1vgip b1vgin b1vgqp b1vgqn b1ip b1in b1qp b1qn
+ b2vgip b2vgin b2vgqp b2vgqn outip outin outqp outqn vss ossiq_biquad

* biquad amplifiers
* all four share one compensation (ossiq_opamp_bq). Its 9.5 um miller units put their crossing inside
* the margins at codes 0 and 15 over the whole range, which lowers their wt by 1.5, so their banks below
* take phase-lead legs of 7.2 um in place of 4.3 um
xa3 b1vgin b1vgip b1ip b1in vcm ig3a ig3b ic3a ic3b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss ossiq_amp_bq
xa4 b1vgqn b1vgqp b1qp b1qn vcm ig4a ig4b ic4a ic4b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss ossiq_amp_bq
xa5 b2vgin b2vgip outip outin vcm ig5a ig5b ic5a ic5b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss ossiq_amp_bq
xa6 b2vgqn b2vgqp outqp outqn vcm ig6a ig6b ic6a ic6b code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 pd pdb vdd vss ossiq_amp_bq

* biquad capacitor array and its switches
xarr b1ip fi1p g1i1p g2i1p g4i1p g8i1p b1in fi1n g1i1n g2i1n g4i1n g8i1n
+ b1qp fq1p g1q1p g2q1p g4q1p g8q1p b1qn fq1n g1q1n g2q1n g4q1n g8q1n
+ outip fi2p g1i2p g2i2p g4i2p g8i2p outin fi2n g1i2n g2i2n g4i2n g8i2n
+ outqp fq2p g1q2p g2q2p g4q2p g8q2p outqn fq2n g1q2n g2q2n g4q2n g8q2n vss ossiq_caparray
xswi1p b1vgip fi1p g1i1p g2i1p g4i1p g8i1p code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswi1n b1vgin fi1n g1i1n g2i1n g4i1n g8i1n code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswq1p b1vgqp fq1p g1q1p g2q1p g4q1p g8q1p code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswq1n b1vgqn fq1n g1q1n g2q1n g4q1n g8q1n code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswi2p b2vgip fi2p g1i2p g2i2p g4i2p g8i2p code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswi2n b2vgin fi2n g1i2n g2i2n g4i2n g8i2n code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswq2p b2vgqp fq2p g1q2p g2q2p g4q2p g8q2p code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2
xswq2n b2vgqn fq2n g1q2n g2q2n g4q2n g8q2n code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capswitch phaselead=7.2

* bias
xbias vdd vss ig1a ig1b ic1a ic1b ig2a ig2b ic2a ic2b ig3a ig3b ic3a ic3b
+ ig4a ig4b ic4a ic4b ig5a ig5b ic5a ic5b ig6a ig6b ic6a ic6b vtap pd pdb ossiq_bias

* power-down
* the sequencer drives pd at full swing, and the inverter beside the bias gives the pfet switches pdb;
* its pfet is 0.25 um long, since it leaks with pd high
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outputs held at vcm by transmission gates, 0.42 um wide, since with the inputs at the common mode
* the network carries no current; pfets 0.25 um long for their leakage
xholdipn outip pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdipp outip pdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdinn outin pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdinp outin pdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdqpn outqp pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdqpp outqp pdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdqnn outqn pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdqnp outqn pdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test mux
xmux atest s1ip s1in s1qp s1qn b1ip b1in b1qp b1qn outip outin outqp outqn vcm vtap
+ sel0 sel1 sel2 sel3 vdd vss ossiq_atest

* estimated wire loads
* routes between blocks are taken as 0.1 fF/um of metal 2 to 4 over field; lengths follow the floorplan
* of the plan: amplifiers in a row beside the capacitor array, bias and mux at one end.
* The drawn amplifiers carry the part of each route to their pins that lies inside them, their pin
* trunks of 99 um (inputs), 224 um (outputs), 137 um (ibg), 161 um (ibc) and 204 um (codeb, six
* amplifiers), so that part is taken off these estimates
cwin1 inip vss 60f
cwin2 inin vss 60f
cwin3 inqp vss 60f
cwin4 inqn vss 60f
cwvg1 s1vgip vss 20f
cwvg2 s1vgin vss 20f
cwvg3 s1vgqp vss 20f
cwvg4 s1vgqn vss 20f
cwvg5 b1vgip vss 20f
cwvg6 b1vgin vss 20f
cwvg7 b1vgqp vss 20f
cwvg8 b1vgqn vss 20f
cwvg9 b2vgip vss 20f
cwvg10 b2vgin vss 20f
cwvg11 b2vgqp vss 20f
cwvg12 b2vgqn vss 20f
cwo1 s1ip vss 28f
cwo2 s1in vss 28f
cwo3 s1qp vss 28f
cwo4 s1qn vss 28f
cwo5 b1ip vss 28f
cwo6 b1in vss 28f
cwo7 b1qp vss 28f
cwo8 b1qn vss 28f
cwo9 outip vss 58f
cwo10 outin vss 58f
cwo11 outqp vss 58f
cwo12 outqn vss 58f
cwvcm vcm vss 100f
cwtap vtap vss 20f
cwat atest vss 40f
cwc0 code0 vss 150f
cwc1 code1 vss 150f
cwc2 code2 vss 150f
cwc3 code3 vss 150f
cwcb0 codeb0 vss 28f
cwcb1 codeb1 vss 28f
cwcb2 codeb2 vss 28f
cwcb3 codeb3 vss 28f
cwsh short vss 20f
cwpd pd vss 60f
cwpdb pdb vss 150f
cws0 sel0 vss 20f
cws1 sel1 vss 20f
cws2 sel2 vss 20f
cws3 sel3 vss 20f
cwb1 ig1a vss 6f
cwb2 ig1b vss 20f
cwb3 ic1a vss 4f
cwb4 ic1b vss 20f
cwb5 ig2a vss 6f
cwb6 ig2b vss 20f
cwb7 ic2a vss 4f
cwb8 ic2b vss 20f
cwb9 ig3a vss 16f
cwb10 ig3b vss 30f
cwb11 ic3a vss 14f
cwb12 ic3b vss 30f
cwb13 ig4a vss 16f
cwb14 ig4b vss 30f
cwb15 ic4a vss 14f
cwb16 ic4b vss 30f
cwb17 ig5a vss 26f
cwb18 ig5b vss 40f
cwb19 ic5a vss 24f
cwb20 ic5b vss 40f
cwb21 ig6a vss 26f
cwb22 ig6b vss 40f
cwb23 ic6a vss 24f
cwb24 ic6b vss 40f
.ends
