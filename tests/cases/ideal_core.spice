* ideal stand-in for ossiq_core: the plan's element values with ideal amplifiers,
* capacitors and switches, so that the measurement includes can be checked against
* a filter whose answer is known. Never part of the product.

.subckt ideal_bank a b c0 c1 c2 c3 vdd cu=0.6818p
cfix a b {16*cu}
c1 a n1 {1*cu}
c2 a n2 {2*cu}
c4 a n4 {4*cu}
c8 a n8 {8*cu}
bsw1 n1 b i = v(n1, b) * (v(c0) > v(half) ? 1 : 1e-12)
bsw2 n2 b i = v(n2, b) * (v(c1) > v(half) ? 1 : 1e-12)
bsw4 n4 b i = v(n4, b) * (v(c2) > v(half) ? 1 : 1e-12)
bsw8 n8 b i = v(n8, b) * (v(c3) > v(half) ? 1 : 1e-12)
rhalf1 vdd half 1meg
rhalf2 half 0 1meg
.ends

.subckt ideal_amp inp inn outp outn vcm
eop outp vcm inp inn 5e4
eon outn vcm inn inp 5e4
.ends

.subckt ideal_integrator vgp vgn outp outn vcm c0 c1 c2 c3 vdd cu=0.6818p
xbp outp vgp c0 c1 c2 c3 vdd ideal_bank cu={cu}
xbn outn vgn c0 c1 c2 c3 vdd ideal_bank cu={cu}
xamp vgn vgp outp outn vcm ideal_amp
.ends

* departures from the plan, set by the tests
.param scale=1 rc=1 r={7073.6*scale*rc} rx={4244.1*scale*rc} unit={0.6818p/scale}
.param out_i=1 out_q=1 cubic_i=0 cubic_q=0 offset_i=0 offset_q=0 supply_load=1e12
* cross-coupling and damping resistors into each path's integrators, as factors
.param cross_i=1 cross_q=1 damping_i=1 damping_q=1

.subckt ossiq_core vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 pd

* stage 1
rini inip s1vgip {r/2}
rinn inin s1vgin {r/2}
rinqp inqp s1vgqp {r/2}
rinqn inqn s1vgqn {r/2}
rfip s1ip s1vgip {r*damping_i}
rfin s1in s1vgin {r*damping_i}
rfqp s1qp s1vgqp {r*damping_q}
rfqn s1qn s1vgqn {r*damping_q}
rx1 s1qp s1vgip {rx*cross_i}
rx2 s1qn s1vgin {rx*cross_i}
rx3 s1in s1vgqp {rx*cross_q}
rx4 s1ip s1vgqn {rx*cross_q}
xi1 s1vgip s1vgin s1ip s1in vcm code0 code1 code2 code3 vdd ideal_integrator cu={unit}
xq1 s1vgqp s1vgqn s1qp s1qn vcm code0 code1 code2 code3 vdd ideal_integrator cu={unit}

* biquad integrator 1
r1ip s1ip b1vgip {r}
r1in s1in b1vgin {r}
r1qp s1qp b1vgqp {r}
r1qn s1qn b1vgqn {r}
r2ip b1ip b1vgip {r*damping_i}
r2in b1in b1vgin {r*damping_i}
r2qp b1qp b1vgqp {r*damping_q}
r2qn b1qn b1vgqn {r*damping_q}
r4ip o2in b1vgip {r}
r4in o2ip b1vgin {r}
r4qp o2qn b1vgqp {r}
r4qn o2qp b1vgqn {r}
rx5 b1qp b1vgip {rx*cross_i}
rx6 b1qn b1vgin {rx*cross_i}
rx7 b1in b1vgqp {rx*cross_q}
rx8 b1ip b1vgqn {rx*cross_q}
xi2 b1vgip b1vgin b1ip b1in vcm code0 code1 code2 code3 vdd ideal_integrator cu={unit}
xq2 b1vgqp b1vgqn b1qp b1qn vcm code0 code1 code2 code3 vdd ideal_integrator cu={unit}

* biquad integrator 2
r3ip b1ip b2vgip {r}
r3in b1in b2vgin {r}
r3qp b1qp b2vgqp {r}
r3qn b1qn b2vgqn {r}
rx9 o2qp b2vgip {rx*cross_i}
rx10 o2qn b2vgin {rx*cross_i}
rx11 o2in b2vgqp {rx*cross_q}
rx12 o2ip b2vgqn {rx*cross_q}
xi3 b2vgip b2vgin o2ip o2in vcm code0 code1 code2 code3 vdd ideal_integrator cu={unit}
xq3 b2vgqp b2vgqn o2qp o2qn vcm code0 code1 code2 code3 vdd ideal_integrator cu={unit}

ratest atest vss 1meg
rsupply vdd vss {supply_load}

* output stage with optional gain, offset and cubic terms
bop outip vcm v = (offset_i + out_i * v(o2ip, o2in) + cubic_i * v(o2ip, o2in)*v(o2ip, o2in)*v(o2ip, o2in)) / 2
bon outin vcm v = -(offset_i + out_i * v(o2ip, o2in) + cubic_i * v(o2ip, o2in)*v(o2ip, o2in)*v(o2ip, o2in)) / 2
boqp outqp vcm v = (offset_q + out_q * v(o2qp, o2qn) + cubic_q * v(o2qp, o2qn)*v(o2qp, o2qn)*v(o2qp, o2qn)) / 2
boqn outqn vcm v = -(offset_q + out_q * v(o2qp, o2qn) + cubic_q * v(o2qp, o2qn)*v(o2qp, o2qn)*v(o2qp, o2qn)) / 2
.ends
