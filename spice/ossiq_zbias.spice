.subckt ossiq_zbias zg ibc vdd vss

* replica of the second stage
* same unit as the output sinks
xmbias ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA into the replica node
xmsink replica ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver scaled to 5 uA, so this node sits at the driver gate level
xmreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.25 ad=0.4147 as=0.4147 pd=3.44 ps=3.44

* level shift to the zero resistor gate
* 5 uA leg
xmleg pdiode ibc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide so the source below keeps saturation at 0.15 V
xmpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to mpdiode
* at ff, 85 C, 1.98 V it runs out of drain room with zg 70 mV under vdd, where the zero resistors would
* need 10 mV. The opamp's pfet assist units cover that case.
xmsource zg pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its overdrive is copied onto every zero resistor, whose source sits at the replica level
xmlevel zg zg replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ossiq_zbias
