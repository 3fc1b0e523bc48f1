standby: supply current with pd high, then the wake after pd falls

.option klu

.include ../spice/ossiq_top.spice

* supplies and common mode
vsup vdd 0 {vdd}
vgnd vss 0 0
vcmref vcmsrc 0 1.0
rvcm vcmsrc vcm 1k

* +2.5 MHz quadrature tone, 25 mV a pin, Q lagging I, running through standby and wake
vip sip 0 sin(1.0 0.025 2.5meg 0 0 90)
vin sin 0 sin(1.0 0.025 2.5meg 0 0 -90)
vqp sqp 0 sin(1.0 0.025 2.5meg 0 0 0)
vqn sqn 0 sin(1.0 0.025 2.5meg 0 0 180)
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

* sequencer and serial port
* rst_n is low through the operating point, so the latch holds the reset word (code 6) and no
* flop starts metastable; it rises at 50 ns and the port then stays idle
vpd pdsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
rpd pdsrc pd 50
vrst rst_n 0 pwl(0 0 50n 0 52n {vdd})
vsclk sclk 0 0
* refclk stopped: the standby figure assumes the sequencer gates it in power-down
vrefclk refclk 0 0
vsdi sdi 0 0
vsload sload 0 0
* sdo drives a cmos input in the radio; a resistive load would add its own current to the
* standby figure, since the reset word puts sdo high
csdo sdo 0 1p

* standby state guess
* with pd high every amplifier node sits at vcm or a rail, and newton then needs no gmin stepping
.nodeset v(outip)=1.0 v(outin)=1.0 v(outqp)=1.0 v(outqn)=1.0
.nodeset v(xtop.xcore.s1ip)=1.0 v(xtop.xcore.s1in)=1.0 v(xtop.xcore.s1qp)=1.0 v(xtop.xcore.s1qn)=1.0
.nodeset v(xtop.xcore.b1ip)=1.0 v(xtop.xcore.b1in)=1.0 v(xtop.xcore.b1qp)=1.0 v(xtop.xcore.b1qn)=1.0
.nodeset v(xtop.xcore.s1vgip)=1.0 v(xtop.xcore.s1vgin)=1.0 v(xtop.xcore.s1vgqp)=1.0 v(xtop.xcore.s1vgqn)=1.0
.nodeset v(xtop.xcore.b1vgip)=1.0 v(xtop.xcore.b1vgin)=1.0 v(xtop.xcore.b1vgqp)=1.0 v(xtop.xcore.b1vgqn)=1.0
.nodeset v(xtop.xcore.b2vgip)=1.0 v(xtop.xcore.b2vgin)=1.0 v(xtop.xcore.b2vgqp)=1.0 v(xtop.xcore.b2vgqn)=1.0
.nodeset v(xtop.xcore.pdb)=0 v(xtop.xcore.xbias.pgate)={vdd} v(xtop.xcore.xbias.cgate)={vdd}
.nodeset v(xtop.xcore.xbias.gate)=0 v(xtop.xcore.xbias.start)=0 v(xtop.xcore.vtap)=0

xtop vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest rst_n sclk sdi sload sdo pd refclk ossiq_top

.save v(vdd) v(pd) i(vsup) i(vip) i(vin) i(vqp) i(vqn) v(outip) v(outin) v(outqp) v(outqn)
+ v(xtop.xcore.s1ip) v(xtop.xcore.s1in) v(xtop.xcore.s1qp) v(xtop.xcore.s1qn)
+ v(xtop.xcore.b1ip) v(xtop.xcore.b1in) v(xtop.xcore.b1qp) v(xtop.xcore.b1qn)
+ v(xtop.xcore.s1vgip) v(xtop.xcore.s1vgin) v(xtop.xcore.s1vgqp) v(xtop.xcore.s1vgqn)
+ v(xtop.xcore.b1vgip) v(xtop.xcore.b1vgin) v(xtop.xcore.b1vgqp) v(xtop.xcore.b1vgqn)
+ v(xtop.xcore.b2vgip) v(xtop.xcore.b2vgin) v(xtop.xcore.b2vgqp) v(xtop.xcore.b2vgqn)
+ v(xtop.xcore.vtap) v(xtop.code0) v(xtop.code1) v(xtop.code2) v(xtop.code3) v(xtop.short)

.control
* standby current from the operating point with pd high
op
let standby_ua = -i(vsup) * 1e6
let input_ua = -(i(vip) + i(vin) + i(vqp) + i(vqn)) * 1e6
let outputs = vector(4)
let outputs[0] = abs(v(outip))
let outputs[1] = abs(v(outin))
let outputs[2] = abs(v(outqp))
let outputs[3] = abs(v(outqn))
let outputs_mv = 1000 * vecmax(outputs)
echo "standby_ua = $&standby_ua"
echo "standby_input_ua = $&input_ua"
echo "standby_outputs_mv = $&outputs_mv"
destroy all

* wake
* pd falls at 0.2 us. A signal's final value is its mean over the last 1.6 us (four tone cycles), and it
* has settled at the end of its last step outside its band: 5 mV for each amplifier output and
* virtual-ground common mode, 1% for the bias tap, 0.2 dB for the tone at the output. The tone's level
* is the mean of |I + jQ| over each cycle, which removes the ripple of the image. A signal that has
* not settled by the start of the final window, or a bias tap under 0.3 V, reports 1000 us, which fails.
tran 20n 5u 0 20n
linearize

* a node missing from the netlist voids the run, because a failed let keeps its old value
let found = 0
foreach node outip outin outqp outqn xtop.xcore.s1ip xtop.xcore.s1in xtop.xcore.s1qp xtop.xcore.s1qn xtop.xcore.b1ip xtop.xcore.b1in xtop.xcore.b1qp xtop.xcore.b1qn xtop.xcore.s1vgip xtop.xcore.s1vgin xtop.xcore.s1vgqp xtop.xcore.s1vgqn xtop.xcore.b1vgip xtop.xcore.b1vgin xtop.xcore.b1vgqp xtop.xcore.b1vgqn xtop.xcore.b2vgip xtop.xcore.b2vgin xtop.xcore.b2vgqp xtop.xcore.b2vgqn xtop.xcore.vtap xtop.code0 xtop.code1 xtop.code2 xtop.code3 xtop.short
  let found = found + (length(v($node)) gt 1)
end
if found < 30
  echo "standby: $&found of 30 nodes found, run void"
  quit 1
end
let fall = 0.201e-6
let step = 20e-9
let stop = length(time) - 1
let first = stop - 80
let late = time gt fall
let worst = 0

let cm = (v(xtop.xcore.s1ip) + v(xtop.xcore.s1in)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.s1qp) + v(xtop.xcore.s1qn)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.b1ip) + v(xtop.xcore.b1in)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.b1qp) + v(xtop.xcore.b1qn)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(outip) + v(outin)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(outqp) + v(outqn)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.s1vgip) + v(xtop.xcore.s1vgin)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.s1vgqp) + v(xtop.xcore.s1vgqn)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.b1vgip) + v(xtop.xcore.b1vgin)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.b1vgqp) + v(xtop.xcore.b1vgqn)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.b2vgip) + v(xtop.xcore.b2vgin)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm = (v(xtop.xcore.b2vgqp) + v(xtop.xcore.b2vgqn)) / 2
let last = vecmax(time * (abs(cm - mean(cm[first,stop])) gt 0.005) * late)
if last > worst
  let worst = last
end
let cm_us = (worst - fall) * 1e6

let tap = v(xtop.xcore.vtap)
let final = mean(tap[first,stop])
let last = vecmax(time * (abs(tap - final) gt 0.01 * final) * late)
* a tap that never rises is a dead bias, not a settled one
if final < 0.3
  let last = time[stop]
end
let bias_us = (last - fall) * 1e6
if last > worst
  let worst = last
end

* tone level, one 20-point cycle at a time from the fall of pd
let level = sqrt((v(outip) - v(outin)) ^ 2 + (v(outqp) - v(outqn)) ^ 2)
let final = mean(level[first,stop])
let tone_last = fall
let from = floor(fall / step) + 1
while from + 19 < first
  let to = from + 19
  if abs(20 * log10(mean(level[from,to]) / final)) > 0.2
    let tone_last = time[to]
  end
  let from = from + 20
end
if tone_last > worst
  let worst = tone_last
end
let tone_us = (tone_last - fall) * 1e6
let tone_mv = final * 1000

let wake_us = (worst - fall) * 1e6
if worst > time[first]
  let wake_us = 1000
end
echo "wake_bias_us = $&bias_us"
echo "wake_cm_us = $&cm_us"
echo "wake_tone_us = $&tone_us"
echo "wake_tone_mv = $&tone_mv"
echo "wake_us = $&wake_us"

* the latch keeps the reset word through standby and wake
let kept = (v(xtop.code0)[stop] lt 0.5 * v(vdd)[0]) * (v(xtop.code1)[stop] gt 0.5 * v(vdd)[0])
let kept = kept * (v(xtop.code2)[stop] gt 0.5 * v(vdd)[0]) * (v(xtop.code3)[stop] lt 0.5 * v(vdd)[0])
let kept = kept * (v(xtop.short)[stop] lt 0.5 * v(vdd)[0])
echo "standby_word_kept = $&kept"
.endc
.end
