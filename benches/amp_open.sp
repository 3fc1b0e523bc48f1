amp_open: open-loop gain of one amplifier with its filter load
.include ../spice/ossiq_amp.spice
.param code=6 rload=1.7k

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

* dc feedback only, ac drive through the coupling capacitors
lfbp outp inn 1e6
lfbn outn inp 1e6
vinp drivep 0 dc 0 ac 0.5
vinn driven 0 dc 0 ac -0.5
ccp drivep inp 1
ccn driven inn 1
rbp inp vcm 100meg
rbn inn vcm 100meg

* filter load, about 1.7 kohm and 2 pF a side
rlp outp vcm {rload}
rln outn vcm {rload}
clp outp 0 2p
cln outn 0 2p

.nodeset v(outp)=1.0 v(outn)=1.0 v(inp)=1.0 v(inn)=1.0
xdut inp inn outp outn vcm ibg1 ibg2 ibc1 ibc2 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vss vdd vdd vss ossiq_amp

.control
op
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
print cm_mv v(xdut.xopamp.firstn) v(xdut.xopamp.firstp) v(xdut.cmfb) v(xdut.xopamp.tail) v(xdut.cm) v(xdut.xopamp.detect) v(xdut.zg)
print @m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xopamp.xmtail.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xopamp.xmsinkp.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[vdsat]
print i(vsup)
ac dec 10 100 1g
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_db_now = db(gain)
meas ac dc_gain_db find gain_db_now at=1k
meas ac unity_hz when gain_db_now=0
let phase = cph((v(outp) - v(outn)) / (v(inp) - v(inn))) * 180 / pi
meas ac unity_phase find phase at=unity_hz
let unity_mhz = unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "unity_phase_deg = $&unity_phase"
.endc
.end
