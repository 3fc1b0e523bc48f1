amp_pm: loop margins of the I path stage 1 amplifier in its network, codes 0 and 15
* the amplifier's surroundings are the bench's fixture and stay schematics
.include ../spice/ossiq_capbank.spice
.include ../spice/ossiq_capswitch.spice
.include ../spice/ossiq_stage1.spice
.include ../spice/ossiq_cmfb.spice
.include ../spice/ossiq_zbias.spice
.param code=0

* supplies, bias currents and code
vsup vdd 0 {vdd}
vgnd vss 0 0
vcmref vcm 0 1.0
ibg1 vdd ibg1 5u
ibg2 vdd ibg2 5u
ibc1 vdd ibc1 5u
ibc2 vdd ibc2 5u
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3 0 {vdd * floor(code / 8)}
vcb0 codeb0 0 {vdd - vdd * (code - 2 * floor(code / 2))}
vcb1 codeb1 0 {vdd - vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcb2 codeb2 0 {vdd - vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcb3 codeb3 0 {vdd - vdd * floor(code / 8)}

* network inputs at the common mode through 50 ohm
vip sip 0 1.0
vin sin 0 1.0
vqp sqp 0 1.0
vqn sqn 0 1.0
rsip sip inip 50
rsin sin inin 50
rsqp sqp inqp 50
rsqn sqn inqn 50

* amplifier under test, with its own cmfb and zero bias behind the break
xop vgin vgip loopp loopn cmfb cm zg ibg1 ibc1 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vss vdd vss ossiq_opamp
xcmfb outp outn vcm cmfb cm ibg2 vss vdd vdd vss ossiq_cmfb
xzbias zg ibc2 vdd vss ossiq_zbias

* loop break, idle until loop_margin.inc sets an ac magnitude
vloopp loopp outp dc 0 ac 0
vloopn loopn outn dc 0 ac 0
iloopp 0 loopp dc 0 ac 0
iloopn 0 loopn dc 0 ac 0

* stage 1 network and its banks
* the Q amplifier's outputs are held at vcm, as a low impedance output would hold them
xs1 inip inin inqp inqn vgip vgin vgqp vgqn outp outn outqp outqn vss ossiq_stage1
xs1cip outp vgip code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
xs1cin outn vgin code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
xs1cqp outqp vgqp code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
xs1cqn outqn vgqn code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd vss ossiq_capbank
vholdqp outqp vcm 0
vholdqn outqn vcm 0

* wire loads of the I path, the estimates of ossiq_core before the drawn cells took their own part
* (now 20 fF and 28 fF there), kept as the heavier load
cwvgp vgip vss 30f
cwvgn vgin vss 30f
cwop outp vss 50f
cwon outn vss 50f

.nodeset v(outp)=1.0 v(outn)=1.0 v(loopp)=1.0 v(loopn)=1.0 v(vgip)=1.0 v(vgin)=1.0

.control
set margin_codes = ( 0 15 )
.include loop_margin.inc
.endc
.end
