* stand-in for ossiq_core with known start-up transients, for the startup bench. One complex
* first-order stage with ideal amplifiers gives the code search a band from 1 to 4 MHz at
* code 6. The nodes that the bench watches are first-order lags, each stirred by one of its
* events. Never part of the product.

.subckt startup_bank a b c0 c1 c2 c3 vdd cu=0.6818p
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

.subckt startup_integrator vgp vgn outp outn vcm c0 c1 c2 c3 vdd
xbp outp vgp c0 c1 c2 c3 vdd startup_bank
xbn outn vgn c0 c1 c2 c3 vdd startup_bank
eop outp vcm vgn vgp 5e4
eon outn vcm vgp vgn 5e4
.ends

* time constants and sizes of the start-up events, set by the tests
* force_tau: stage 1 and int1 outputs after a release from 0 V and after the ramps
* kick: the supply's slope coupled into pgate through a high-pass
* tap: a step on cgate while the bias tap (select 14) is selected, tap_tone a 2 MHz tone on top
* slow: charge on cgate while the supply lies between 0.5 and 1.5 V
.param force_tau=0.3u kick_gain=0 kick_tau=2u tap_step=0 tap_tau=1u tap_tone=0 slow_level=0 slow_tau=10u

.subckt startup_bias vdd sel0 sel1 sel2 sel3
ckick vdd kick {kick_tau/100k}
rkick kick 0 100k
bpgate pgate 0 v = v(vdd) - 1.16 + kick_gain * v(kick)

btapped tapstep 0 v = (v(sel0) < v(vdd)/2 && v(sel1) > v(vdd)/2 && v(sel2) > v(vdd)/2 && v(sel3) > v(vdd)/2) ? 1 : 0
rtap tapstep tapped 100k
ctap tapped 0 {tap_tau/100k}

bslow 0 slow i = slow_level / 100k * ((v(vdd) > 0.5 && v(vdd) < 1.5) ? 1 : 0)
rslow slow 0 100k
cslow slow 0 {slow_tau/100k}

bcgate cgate 0 v = v(vdd) - 1.16 - tap_step * v(tapped) + v(slow) + tap_tone * v(tapstep) * sin(2 * pi * 2e6 * time)
.ends

.subckt ossiq_core vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 pd

* band for the code search
bcm cmbuf 0 v = v(vcm)
rini inip s1vgip 3536.8
rinn inin s1vgin 3536.8
rinqp inqp s1vgqp 3536.8
rinqn inqn s1vgqn 3536.8
rfip f1ip s1vgip 7073.6
rfin f1in s1vgin 7073.6
rfqp f1qp s1vgqp 7073.6
rfqn f1qn s1vgqn 7073.6
rx1 f1qp s1vgip 4244.1
rx2 f1qn s1vgin 4244.1
rx3 f1in s1vgqp 4244.1
rx4 f1ip s1vgqn 4244.1
xi1 s1vgip s1vgin f1ip f1in cmbuf code0 code1 code2 code3 vdd startup_integrator
xq1 s1vgqp s1vgqn f1qp f1qn cmbuf code0 code1 code2 code3 vdd startup_integrator
bop outip cmbuf v = v(f1ip, f1in) / 2
bon outin cmbuf v = -v(f1ip, f1in) / 2
boqp outqp cmbuf v = v(f1qp, f1qn) / 2
boqn outqn cmbuf v = -v(f1qp, f1qn) / 2

* watched common modes, which follow vcm through 10 kohm
bfollow follow 0 v = v(vcm)
rs1ip follow s1ip 10k
rs1in follow s1in 10k
rs1qp follow s1qp 10k
rs1qn follow s1qn 10k
rb1ip follow b1ip 10k
rb1in follow b1in 10k
rb1qp follow b1qp 10k
rb1qn follow b1qn 10k
cs1ip s1ip 0 {force_tau/10k}
cs1in s1in 0 {force_tau/10k}
cs1qp s1qp 0 {force_tau/10k}
cs1qn s1qn 0 {force_tau/10k}
cb1ip b1ip 0 {force_tau/10k}
cb1in b1in 0 {force_tau/10k}
cb1qp b1qp 0 {force_tau/10k}
cb1qn b1qn 0 {force_tau/10k}

xbias vdd sel0 sel1 sel2 sel3 startup_bias
ratest atest vss 1meg
.ends
