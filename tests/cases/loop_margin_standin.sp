loop_margin stand-in: two-pole differential and common-mode loops with known margins
.param code=0
.param ad=2e4 p1=10k p2=100meg acm=1e3 q1=30k q2=30meg offset=0

vcmref vcm 0 1.0

* differential path, second pole doubled at code 15
gd1 0 d1 inp inn {ad / 1k}
rd1 d1 0 1k
cd1 d1 0 {1 / (6.283185307 * p1 * 1k)}
ed2 d2x 0 d1 0 1
rd2 d2x d2 1k
cd2 d2 0 {1 / (6.283185307 * p2 * (1 + code / 15) * 1k)}

* common-mode path sensed at the load side, second pole doubled at code 0
* offset moves the level that it settles to
bc1 0 c1 i = {acm / 1k} * ((v(outp) + v(outn)) / 2 - v(vcm) - offset)
rc1 c1 0 1k
cc1 c1 0 {1 / (6.283185307 * q1 * 1k)}
ec2 c2x 0 c1 0 1
rc2 c2x c2 1k
cc2 c2 0 {1 / (6.283185307 * q2 * (2 - code / 15) * 1k)}

* outputs with 1 kohm source resistance
bop srcp 0 v = v(vcm) + v(d2) / 2 - v(c2)
bon srcn 0 v = v(vcm) - v(d2) / 2 - v(c2)
rop srcp loopp 1k
ron srcn loopn 1k

* loop break
vloopp loopp outp dc 0 ac 0
vloopn loopn outn dc 0 ac 0
iloopp 0 loopp dc 0 ac 0
iloopn 0 loopn dc 0 ac 0

* loads and feedback divider
rlp outp vcm 3k
rln outn vcm 3k
rfp outp inn 10k
rfn outn inp 10k
rgp inn vcm 10k
rgn inp vcm 10k

.control
set margin_codes = ( 0 15 )
.include ../../benches/loop_margin.inc
.endc
.end
