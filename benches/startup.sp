startup: start-up from supply ramps, forced outputs and the bias tap

* klu loads and factors the core about 1.6 times faster than sparse, with the same figures
.option klu

.include ../spice/ossiq_core.spice
.include harness.inc

* outputs held at 0 V between 26 us and 30 us of the short ramp run
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e12
vforce force 0 dc 0
sforce0 xdut.s1ip 0 force 0 force
sforce1 xdut.s1in 0 force 0 force
sforce2 xdut.s1qp 0 force 0 force
sforce3 xdut.s1qn 0 force 0 force
sforce4 xdut.b1ip 0 force 0 force
sforce5 xdut.b1in 0 force 0 force
sforce6 xdut.b1qp 0 force 0 force
sforce7 xdut.b1qn 0 force 0 force
sforce8 outip 0 force 0 force
sforce9 outin 0 force 0 force
sforce10 outqp 0 force 0 force
sforce11 outqn 0 force 0 force

.save v(vdd) v(vcm) v(atest) v(xdut.s1ip) v(xdut.s1in) v(xdut.s1qp) v(xdut.s1qn) v(xdut.b1ip) v(xdut.b1in) v(xdut.b1qp) v(xdut.b1qn) v(outip) v(outin) v(outqp) v(outqn) v(xdut.xbias.pgate) v(xdut.xbias.cgate)

.control
.include tune.inc
.include cmcheck.inc

* each case reports the last time in its window that an output common mode lies more than 10 mV from
* vcm or a bias mirror gate more than 10 mV from its final value. A signal still outside its band at
* the end of the window reports the whole window, which fails.

* 1 us ramp, then outputs forced to 0 V and released, then the bias tap selected into a discharged pad
* vcm and the input common mode rise with the supply, so every node starts at 0 V
alter vsup pwl = [ 0 0 1e-6 $tune_vdd ]
alter vcmref pwl = [ 0 0 1e-6 1.0 ]
alter vip pwl = [ 0 0 1e-6 1.0 ]
alter vin pwl = [ 0 0 1e-6 1.0 ]
alter vqp pwl = [ 0 0 1e-6 1.0 ]
alter vqn pwl = [ 0 0 1e-6 1.0 ]
alter vforce pwl = [ 0 0 26e-6 0 26.001e-6 1 30e-6 1 30.001e-6 0 ]
alter vsel1 pwl = [ 0 0 55e-6 0 55.001e-6 $tune_vdd ]
alter vsel2 pwl = [ 0 0 55e-6 0 55.001e-6 $tune_vdd ]
alter vsel3 pwl = [ 0 0 55e-6 0 55.001e-6 $tune_vdd ]
tran 100n 80.2u
* settling after the 1 us ramp
let inwin = (time gt 1e-6) * (time lt 26e-6)
let worst = 0
let err = abs((v(xdut.s1ip) + v(xdut.s1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.s1qp) + v(xdut.s1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1ip) + v(xdut.b1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1qp) + v(xdut.b1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outip) + v(outin)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outqp) + v(outqn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran ramp_1us_final0 find v(xdut.xbias.pgate) at=26e-6
let err = abs(v(xdut.xbias.pgate) - ramp_1us_final0)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran ramp_1us_final1 find v(xdut.xbias.cgate) at=26e-6
let err = abs(v(xdut.xbias.cgate) - ramp_1us_final1)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let ramp_1us_us = 0
if worst > 0
  let ramp_1us_us = (worst - 1e-6) * 1e6
end
if worst > 26e-6 - 0.2u
  echo "startup: ramp_1us did not settle within its window"
  let ramp_1us_us = (26e-6 - 1e-6) * 1e6
end
set ramp_1us_us = "$&ramp_1us_us"
echo "ramp_1us: $&ramp_1us_us us"
* settling after the release
let inwin = (time gt 30.001e-6) * (time lt 55e-6)
let worst = 0
let err = abs((v(xdut.s1ip) + v(xdut.s1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.s1qp) + v(xdut.s1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1ip) + v(xdut.b1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1qp) + v(xdut.b1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outip) + v(outin)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outqp) + v(outqn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran forced_final0 find v(xdut.xbias.pgate) at=55e-6
let err = abs(v(xdut.xbias.pgate) - forced_final0)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran forced_final1 find v(xdut.xbias.cgate) at=55e-6
let err = abs(v(xdut.xbias.cgate) - forced_final1)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let forced_us = 0
if worst > 0
  let forced_us = (worst - 30.001e-6) * 1e6
end
if worst > 55e-6 - 0.2u
  echo "startup: forced did not settle within its window"
  let forced_us = (55e-6 - 30.001e-6) * 1e6
end
set forced_us = "$&forced_us"
echo "forced: $&forced_us us"
* settling after the tap selection
let inwin = (time gt 55.001e-6) * (time lt 80e-6)
let worst = 0
let err = abs((v(xdut.s1ip) + v(xdut.s1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.s1qp) + v(xdut.s1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1ip) + v(xdut.b1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1qp) + v(xdut.b1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outip) + v(outin)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outqp) + v(outqn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran tap_final0 find v(xdut.xbias.pgate) at=80e-6
let err = abs(v(xdut.xbias.pgate) - tap_final0)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran tap_final1 find v(xdut.xbias.cgate) at=80e-6
let err = abs(v(xdut.xbias.cgate) - tap_final1)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let tap_us = 0
if worst > 0
  let tap_us = (worst - 55.001e-6) * 1e6
end
if worst > 80e-6 - 0.2u
  echo "startup: tap did not settle within its window"
  let tap_us = (80e-6 - 55.001e-6) * 1e6
end
set tap_us = "$&tap_us"
echo "tap: $&tap_us us"
meas tran tap_pad find v(atest) at=80e-6
echo "tap_pad_v = $&tap_pad"
destroy all

* 100 us ramp
alter vforce pwl = [ 0 0 1 0 ]
alter vsel1 pwl = [ 0 0 1 0 ]
alter vsel2 pwl = [ 0 0 1 0 ]
alter vsel3 pwl = [ 0 0 1 0 ]
alter vsup pwl = [ 0 0 100e-6 $tune_vdd ]
alter vcmref pwl = [ 0 0 100e-6 1.0 ]
alter vip pwl = [ 0 0 100e-6 1.0 ]
alter vin pwl = [ 0 0 100e-6 1.0 ]
alter vqp pwl = [ 0 0 100e-6 1.0 ]
alter vqn pwl = [ 0 0 100e-6 1.0 ]
tran 200n 125.2u
* settling after the 100 us ramp
let inwin = (time gt 100e-6) * (time lt 125e-6)
let worst = 0
let err = abs((v(xdut.s1ip) + v(xdut.s1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.s1qp) + v(xdut.s1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1ip) + v(xdut.b1in)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(xdut.b1qp) + v(xdut.b1qn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outip) + v(outin)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let err = abs((v(outqp) + v(outqn)) / 2 - v(vcm))
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran ramp_100us_final0 find v(xdut.xbias.pgate) at=125e-6
let err = abs(v(xdut.xbias.pgate) - ramp_100us_final0)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
meas tran ramp_100us_final1 find v(xdut.xbias.cgate) at=125e-6
let err = abs(v(xdut.xbias.cgate) - ramp_100us_final1)
let last = vecmax(time * (err gt 0.01) * inwin)
if last > worst
  let worst = last
end
let ramp_100us_us = 0
if worst > 0
  let ramp_100us_us = (worst - 100e-6) * 1e6
end
if worst > 125e-6 - 0.2u
  echo "startup: ramp_100us did not settle within its window"
  let ramp_100us_us = (125e-6 - 100e-6) * 1e6
end
set ramp_100us_us = "$&ramp_100us_us"
echo "ramp_100us: $&ramp_100us_us us"

let settle = $ramp_1us_us
foreach value $forced_us $tap_us $ramp_100us_us
  if $value > settle
    let settle = $value
  end
end
echo "settle_us = $&settle"
.endc
.end
