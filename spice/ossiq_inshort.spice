.subckt ossiq_inshort inip inin inqp inqn short vdd vss

* gate drivers
* the controller output sees only a minimum inverter
xinvp shortb0 short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn shortb0 short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the well pull-ups and the shortb driver; 0.25 um long, since at 0.15 um it leaks 0.7 uA at ff, 85 C
* with the short off
xonp shorton shortb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xonn shorton shortb0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 25 pF of pair switch gates on shortb, edges within 4 ns at ss, -40 C
xoffp shortb shorton vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xoffn shortb shorton vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair switches
* pfets alone, each pair in its own n-well. An nfet at 1.0 V is off at ss, -40 C, 1.62 V, and a pfet with
* its well on vdd is near threshold there. Shorted, the well sits at the pair's common mode, so the pfet
* has no body bias and 1.0 V of VSG.
* 2000 fingers of 5 um: 5.4 ohm at ss, -40 C, 1.62 V (25.7 dB against 50 ohm a pin), 1.4 ohm at tt
xshorti inip shortb inin welli sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2000 mult=2000 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshortq inqp shortb inqn wellq sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2000 mult=2000 ad=1.45 as=1.45 pd=10.58 ps=10.58

* well switches
* released, the wells go to vdd, so the junctions on the inputs stay reverse-biased over the whole swing.
* ties sized to bring the well from the gate edge to the common mode within 200 ns at ss, -40 C
xtieip welli shortb inip welli sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtiein welli shortb inin welli sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtieqp wellq shortb inqp wellq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtieqn wellq shortb inqn wellq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupi welli shorton vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupq wellq shorton vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ossiq_inshort
