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

* Q pair for on-resistance, 1 uA across it at 1.0 V
vqn inqn 0 1.0
iq inqn inqp dc 1u
rqp inqp 0 1g

xshort inip inin inqp inqn short vdd 0 ossiq_inshort

.control
op
let ron_ohm = (v(inqp) - v(inqn)) / 1u
echo "ron_ohm = $&ron_ohm"
ac lin 1 2.5meg 2.5meg
let on = mag(v(inip) - v(inin))
alter vshort dc = 0
ac lin 1 2.5meg 2.5meg
let off = mag(v(inip) - v(inin))
let atten_db = db(off / ac1.on)
echo "atten_db = $&atten_db"
.endc
.end
