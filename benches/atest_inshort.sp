atest_inshort: input short on-resistance and attenuation
.include ../spice/ossiq_inshort.spice

vsup vdd 0 {vdd}
vshort short 0 {vdd}

* 50 ohm a pin into the stage 1 input resistors at a 1.0 V virtual ground
vcm cm 0 1.0
vip sip cm dc 0 ac 0.5
vin sin cm dc 0 ac 0.5 180
rsip sip inip 50
rsin sin inin 50
rinp inip cm 3.54k
rinn inin cm 3.54k

* Q pair for on-resistance, 1 mV across it at 1.0 V, then 0.4 V across it released
vqp inqp 0 1.001
vqn inqn 0 1.0

xshort inip inin inqp inqn short vdd 0 ossiq_inshort

.control
op
let ron_ohm = 1m / abs(i(vqp))
echo "ron_ohm = $&ron_ohm"
ac lin 1 2.5meg 2.5meg
let on = mag(v(inip) - v(inin))
alter vshort dc = 0
ac lin 1 2.5meg 2.5meg
let off = mag(v(inip) - v(inin))
let atten_db = db(off / ac1.on)
echo "atten_db = $&atten_db"

* released leakage at 200 mV a pin, which a forward well junction would raise by decades
alter vqp dc = 1.2
alter vqn dc = 0.8
op
let leak_na = 1e9 * max(abs(i(vqp)), abs(i(vqn)))
echo "leak_na = $&leak_na"
.endc
.end
