* stand-in for ossiq_top with a known standby current and known wake transients, for the standby
* bench. After pd falls every common mode falls from 1.1 V to 1.0 V, the bias tap rises to 0.73 V and
* the outputs take twice the input difference, each through its own time constant.

.param standby_ua=0.37 bias_tau=0.1u cm_tau=0.3u tone_tau=0.1u

.subckt standby_core vdd vss inip inin inqp inqn outip outin outqp outqn vcm pd

* wake states, 0 with pd high and settling to 1 after it falls
bawake awake 0 v = v(pd) < 0.5 * v(vdd) ? 1 : 0
rbias awake biason 1k
cbias biason 0 {bias_tau/1k}
rcm awake cmon 1k
ccm cmon 0 {cm_tau/1k}
rtone awake toneon 1k
ctone toneon 0 {tone_tau/1k}

* supply, 5 mA awake
bsupply vdd vss i = v(awake) > 0.5 ? 5m : standby_ua * 1e-6

bvtap vtap 0 v = 0.73 * v(biason)
bcm cm 0 v = v(vcm) + 0.1 * (1 - v(cmon))
bs1ip s1ip 0 v = v(cm)
bs1in s1in 0 v = v(cm)
bs1qp s1qp 0 v = v(cm)
bs1qn s1qn 0 v = v(cm)
bb1ip b1ip 0 v = v(cm)
bb1in b1in 0 v = v(cm)
bb1qp b1qp 0 v = v(cm)
bb1qn b1qn 0 v = v(cm)
bs1vgip s1vgip 0 v = v(cm)
bs1vgin s1vgin 0 v = v(cm)
bs1vgqp s1vgqp 0 v = v(cm)
bs1vgqn s1vgqn 0 v = v(cm)
bb1vgip b1vgip 0 v = v(cm)
bb1vgin b1vgin 0 v = v(cm)
bb1vgqp b1vgqp 0 v = v(cm)
bb1vgqn b1vgqn 0 v = v(cm)
bb2vgip b2vgip 0 v = v(cm)
bb2vgin b2vgin 0 v = v(cm)
bb2vgqp b2vgqp 0 v = v(cm)
bb2vgqn b2vgqn 0 v = v(cm)
boutip outip 0 v = v(cm) + v(toneon) * (v(inip) - v(inin))
boutin outin 0 v = v(cm) - v(toneon) * (v(inip) - v(inin))
boutqp outqp 0 v = v(cm) + v(toneon) * (v(inqp) - v(inqn))
boutqn outqn 0 v = v(cm) - v(toneon) * (v(inqp) - v(inqn))
rini inip 0 1meg
rinn inin 0 1meg
rinqp inqp 0 1meg
rinqn inqn 0 1meg

* nodes that the bench seeds; KLU needs a conductance at each
rls1ip s1ip 0 1meg
rls1in s1in 0 1meg
rls1qp s1qp 0 1meg
rls1qn s1qn 0 1meg
rlb1ip b1ip 0 1meg
rlb1in b1in 0 1meg
rlb1qp b1qp 0 1meg
rlb1qn b1qn 0 1meg
rls1vgip s1vgip 0 1meg
rls1vgin s1vgin 0 1meg
rls1vgqp s1vgqp 0 1meg
rls1vgqn s1vgqn 0 1meg
rlb1vgip b1vgip 0 1meg
rlb1vgin b1vgin 0 1meg
rlb1vgqp b1vgqp 0 1meg
rlb1vgqn b1vgqn 0 1meg
rlb2vgip b2vgip 0 1meg
rlb2vgin b2vgin 0 1meg
rlb2vgqp b2vgqp 0 1meg
rlb2vgqn b2vgqn 0 1meg
rlvtap vtap 0 1meg
rpdb pdb 0 1meg
xbias vdd biasnodes
.ends

.subckt biasnodes vdd
rpgate pgate 0 1meg
rcgate cgate 0 1meg
rgate gate 0 1meg
rstart start 0 1meg
.ends

.subckt ossiq_top vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ rst_n sclk sdi sload sdo pd refclk
xcore vdd vss inip inin inqp inqn outip outin outqp outqn vcm pd standby_core
* latch outputs at the reset word
rcode0 code0 vss 10k
rcode1 code1 vdd 10k
rcode2 code2 vdd 10k
rcode3 code3 vss 10k
rshort short vss 10k
rsdo sdo vss 10k
ratest atest vss 10k
.ends
