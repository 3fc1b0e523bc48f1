.subckt ossiq_inshort inip inin inqp inqn short vdd vss

* gate drivers
* the pair switches load each gate line with about 4 pF, so the controller output sees only a minimum inverter
xinvp shortb0 short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn shortb0 short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sized to switch the nfet gates within a few ns
xonp shorton shortb0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xonn shorton shortb0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to the nfet gate driver for the pfet gates
xoffp shortb shorton vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoffn shortb shorton vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pair switches
* 240 fingers of 10 um in each device give 6.5 ohm at tt and 8.5 ohm at ss_hot, which take a differential
* input driven from 50 ohm a pin down by 24 and 22 dB. At ss, -40 C, 1.62 V both devices sit near threshold
* at 1.0 V, so the switch rises to about 126 ohm and the short gives only 5 dB there.
xshortni inip shorton inin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=240 mult=240 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshortpi inip shortb inin vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=240 mult=240 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshortnq inqp shorton inqn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=240 mult=240 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshortpq inqp shortb inqn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=240 mult=240 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ossiq_inshort
