* stand-in amplifier whose dominant pole is set by a miller bank switched by the code
* complements alone, as in ossiq_opamp, with the integrator that breaks its loop.
* Never part of the product.

.subckt miller_amp inp inn outp outn vcm sensep sensen cb0 cb1 cb2 cb3 vdd ad=1e4 p1=10k p2=300meg acm=1e3 q1=30k q2=300meg
* p1 is the first pole with every group on, at code 15
gd1 0 d1 inp inn {ad/1k}
rd1 d1 0 1k
cfix d1 0 {16/31/(6.283185307*p1*1k)}
cm1 d1 m1 {1/31/(6.283185307*p1*1k)}
cm2 d1 m2 {2/31/(6.283185307*p1*1k)}
cm4 d1 m4 {4/31/(6.283185307*p1*1k)}
cm8 d1 m8 {8/31/(6.283185307*p1*1k)}
* the groups are nanofarads at 1 kohm, so a closed switch is 1 uohm to keep its zero far above the loop
bsw1 m1 0 i = v(m1) * (v(cb0) < v(half) ? 1e6 : 1e-12)
bsw2 m2 0 i = v(m2) * (v(cb1) < v(half) ? 1e6 : 1e-12)
bsw4 m4 0 i = v(m4) * (v(cb2) < v(half) ? 1e6 : 1e-12)
bsw8 m8 0 i = v(m8) * (v(cb3) < v(half) ? 1e6 : 1e-12)
rhalf1 vdd half 1meg
rhalf2 half 0 1meg
ed2 d2x 0 d1 0 1
rd2 d2x d2 1k
cd2 d2 0 {1/(6.283185307*p2*1k)}
bc1 0 c1 i = {acm/1k} * ((v(sensep) + v(sensen)) / 2 - v(vcm))
rc1 c1 0 1k
cc1 c1 0 {1/(6.283185307*q1*1k)}
ec2 c2x 0 c1 0 1
rc2 c2x c2 1k
cc2 c2 0 {1/(6.283185307*q2*1k)}
bop outp 0 v = v(vcm) + v(d2) / 2 - v(c2)
bon outn 0 v = v(vcm) - v(d2) / 2 - v(c2)
.ends

.subckt miller_integrator vgp vgn outp outn vcm c0 c1 c2 c3 cb0 cb1 cb2 cb3 vdd cu=0.6818p p2=300meg acm=1e3 q2=300meg
xbp outp vgp c0 c1 c2 c3 vdd ideal_bank cu={cu}
xbn outn vgn c0 c1 c2 c3 vdd ideal_bank cu={cu}
xamp vgn vgp loopp loopn vcm outp outn cb0 cb1 cb2 cb3 vdd miller_amp p2={p2} acm={acm} q2={q2}
vloopp loopp outp dc 0 ac 0
vloopn loopn outn dc 0 ac 0
iloopp 0 loopp dc 0 ac 0
iloopn 0 loopn dc 0 ac 0
.ends
