.subckt ossiq_bias vdd vss ig1a ig1b ic1a ic1b ig2a ig2b ic2a ic2b ig3a ig3b ic3a ic3b
+ ig4a ig4b ic4a ic4b ig5a ig5b ic5a ic5b ig6a ig6b ic6a ic6b vtap pd pdb

* constant gm core
* same 2/1 um unit as the opamp tail diodes
xmref gate gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units, so the gm of mref is close to 1/rgm
xmgm pgate gate degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 14 kohm, 5 uA a branch at tt
xrgm degen vss vss sky130_fd_pr__res_high_po w=1.41 l=62
* wide units keep the pfet vgs near 1.2 V at ss_cold, which leaves every output 0.8 V of drain room
xmpref gate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same unit as mpref
xmpgm pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* long pull-up under 1 uA, so mstsense wins once the core runs, off in power-down
xmstload start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the mref width at a shorter length holds start near vss in operation
xmstsense start gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls the pfet gates down while the core is off
xmstart pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and cmfb outputs
* 1:1 copies of mpgm, 5 uA each at tt
xmig1a ig1a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig1b ig1b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig2a ig2a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig2b ig2b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig3a ig3a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig3b ig3b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig4a ig4a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig4b ig4b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig5a ig5a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig5b ig5b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig6a ig6a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmig6b ig6b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* test leg
* a leg of its own with its own diode, so charging the pad never takes current from the core
xmtap vtap pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same 2/1 um unit as mref, so vtap reads the tail diode voltage
xmtapload vtap vtap vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgs over r reference for the second stage
* the loop holds rvgs at the vgs of mvgs biased by the constant gm current. That vgs rises at ss and in
* the cold about as fast as the poly, so the second stage keeps its current where the constant gm current falls
* 0.5/1.5 um, about 0.95 V at 5 uA, where the ss_hot and ss_cold currents come out equal
xmvgs sense vgs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same unit as mpref
xmsense sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same unit as mpref
xmcompare cgate sense vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same 2/1 um unit as mref, so it sinks the constant gm current
xmcsink cgate gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same unit as the ic outputs
xmcfeed vgs cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 185 kohm, 5 uA at tt
xrvgs vgs vss vss sky130_fd_pr__res_high_po w=1.41 l=800
* 1 pF miller capacitor across mcfeed splits the poles of cgate and vgs; without it the loop oscillates
xccomp vgs cgate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* second stage sink and replica outputs
* 1:1 copies of mcfeed, 5.1 uA each at tt and at least 4.5 uA at every locked corner
xmic1a ic1a cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic1b ic1b cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic2a ic2a cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic2b ic2b cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic3a ic3a cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic3b ic3b cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic4a ic4a cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic4b ic4b cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic5a ic5a cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic5b ic5b cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic6a ic6a cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmic6b ic6b cgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
* the start-up node is held low as well, or mstart would fight the pfet gate pull-up
* 0.42 um wide, each holds its node against leakage only; the pfets are 0.25 um long, because at
* ff, 85 C, 1.98 V a 0.15 um pfet leaks about 57 nA a micron in normal operation and in standby
xmoffgate gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffstart start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffpgate pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffcgate cgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ossiq_bias
