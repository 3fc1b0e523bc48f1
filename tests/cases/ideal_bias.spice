* ideal stand-in for ossiq_bias with the break gates of the real cell

* the receiver diodes of the bias deck become plain resistors
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rload d s 10k
.ends

* small-signal transistor, gm from drain to source and an input impedance at the gate
.subckt ideal_fet d g s b gm=1m rin=1e12 cin=1f
gfet d s g s {gm}
rin g s {rin}
cin g s {cin}
.ends

.subckt ossiq_bias vdd vss ig1a ig1b ic1a ic1b ig2a ig2b ic2a ic2b ig3a ig3b ic3a ic3b
+ ig4a ig4b ic4a ic4b ig5a ig5b ic5a ic5b ig6a ig6b ic6a ic6b vtap pd pdb
+ g1=1m r1=100k c1=159.155p g2=1m r2=3k c2=17.45p rin=30k cin=2p
+ rs=1m ls=1e-15 rz=1k lz=1m cz=1n g3=1m r3=1k c3=1p g4=0.5m r4=1k c4=1p

* v_gs/r loop, vgs to sense through xmvgs, then a divider and the feed back to vgs
xmvgs sense vgs vss vss ideal_fet gm={g1} rin={rin} cin={cin}
rsense sense vss {r1}
csense sense vss {c1}
* rs and ls far below rz leave the divider out, rz-lz-cz gives a notch and ls-cz a resonance
enotch notchin vss sense vss 1
rnotch notchin series {rs}
lnotch series notch {ls}
rzero notch zero1 {rz}
lzero zero1 zero2 {lz}
czero zero2 vss {cz}
gfeed vss vgs notch vss {g2}
rvgs vgs vss {r2}
cvgs vgs vss {c2}

* constant gm loop, positive feedback while g4 is positive
xmpref gate pgate vss vss ideal_fet gm={g3} rin={rin} cin={cin}
rgate gate vss {r3}
cgatenode gate vss {c3}
xmgm pgate gate vss vss ideal_fet gm={g4} rin=1e12 cin=1f
rpgate pgate vss {r4}
cpgate pgate vss {c4}

rtap vtap vss 1meg
.ends ossiq_bias
