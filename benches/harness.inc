* supplies and common mode
vsup vdd 0 {vdd}
vgnd vss 0 0
vcmref vcmsrc 0 1.0
rvcm vcmsrc vcm 1k

* quadrature inputs, 50 ohm a pin, Q lagging I for +2.5 MHz
* the second source of each pin carries a second tone in transient benches
vip sip tip dc 1.0 ac 0.5 0 sin(1.0 0 2.5meg 0 0 90)
vin sin tin dc 1.0 ac 0.5 180 sin(1.0 0 2.5meg 0 0 -90)
vqp sqp tqp dc 1.0 ac 0.5 -90 sin(1.0 0 2.5meg 0 0 0)
vqn sqn tqn dc 1.0 ac 0.5 90 sin(1.0 0 2.5meg 0 0 180)
vip2 tip 0 dc 0 sin(0 0 2.6meg 0 0 90)
vin2 tin 0 dc 0 sin(0 0 2.6meg 0 0 -90)
vqp2 tqp 0 dc 0 sin(0 0 2.6meg 0 0 0)
vqn2 tqn 0 dc 0 sin(0 0 2.6meg 0 0 180)
rsip sip inip 50
rsin sin inin 50
rsqp sqp inqp 50
rsqn sqn inqn 50

* output and pad loads
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p
rloi outip outin 20k
rloq outqp outqn 20k
cpad atest 0 10p
rpad atest 0 1meg

* logic inputs, reset word until the code search sets them
vc0 code0 0 dc 0
vc1 code1 0 dc {vdd}
vc2 code2 0 dc {vdd}
vc3 code3 0 dc 0
vcb0 codeb0 0 dc {vdd}
vcb1 codeb1 0 dc 0
vcb2 codeb2 0 dc 0
vcb3 codeb3 0 dc {vdd}
* a bench that turns the short on does it with alterparam shorted=1 and reset, so that the
* guesses of the short's drivers and wells follow (opguess.inc)
.param shorted=0
vshort short 0 dc {shorted*vdd}
* a bench that reads a test tap sets alterparam select=N and resets before it alters these, so that the
* mux guesses follow (opguess.inc)
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc 0
vsel2 sel2 0 dc 0
vsel3 sel3 0 dc 0
vpd pd 0 dc 0

* operating point guess
* every amplifier also has a stable state with its outputs near 0 V, so newton is started
* from the working point; cm_err_mv printed by every bench shows a dead filter
.nodeset v(xdut.s1ip)=1.0 v(xdut.s1in)=1.0 v(xdut.s1qp)=1.0 v(xdut.s1qn)=1.0
.nodeset v(xdut.b1ip)=1.0 v(xdut.b1in)=1.0 v(xdut.b1qp)=1.0 v(xdut.b1qn)=1.0
.nodeset v(outip)=1.0 v(outin)=1.0 v(outqp)=1.0 v(outqn)=1.0
.nodeset v(xdut.s1vgip)=1.0 v(xdut.s1vgin)=1.0 v(xdut.s1vgqp)=1.0 v(xdut.s1vgqn)=1.0
.nodeset v(xdut.b1vgip)=1.0 v(xdut.b1vgin)=1.0 v(xdut.b1vgqp)=1.0 v(xdut.b1vgqn)=1.0
.nodeset v(xdut.b2vgip)=1.0 v(xdut.b2vgin)=1.0 v(xdut.b2vgqp)=1.0 v(xdut.b2vgqn)=1.0
.include opguess.inc

xdut vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest
+ code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short sel0 sel1 sel2 sel3 pd ossiq_core
