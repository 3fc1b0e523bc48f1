amp_noise: input noise of one amplifier with its filter load
.include ../spice/ossiq_amp.spice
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

* dc feedback only, the drive reaches both inputs through coupling capacitors
lfbp outp inn 1e6
lfbn outn inp 1e6
vin drive 0 dc 0 ac 1
ecp drivep 0 drive 0 0.5
ecn driven 0 drive 0 -0.5
ccp drivep inp 1
ccn driven inn 1
rbp inp vcm 100meg
rbn inn vcm 100meg

* filter load, about 1.7 kohm and 2 pF a side, noiseless so only the amplifier counts
rlp outp vcm 1.7k noisy=0
rln outn vcm 1.7k noisy=0
clp outp 0 2p
cln outn 0 2p

.nodeset v(outp)=1.0 v(outn)=1.0 v(inp)=1.0 v(inn)=1.0
xdut inp inn outp outn vcm ibg1 ibg2 ibc1 ibc2 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vss vdd vdd vss ossiq_amp

.control
op
print @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xopamp.xmsinkp.msky130_fd_pr__nfet_01v8[gds]
noise v(outp, outn) vin lin 4 1meg 4meg 1
setplot noise1
* share of the output noise at 2 MHz, by device
let total = onoise_spectrum[1]
set contributors = ( onoise.m.xdut.xopamp.xmtail.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xminn.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmsinkp.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmsinkn.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmzeropf.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmzeronf.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmclampp.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmclampn.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmbiasg.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmbiasc.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xopamp.xmloadp.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xopamp.xmdrvp.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xopamp.xmdrvn.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcmfb.xmtail.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcmfb.xmsense.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcmfb.xmref.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcmfb.xmbias.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcmfb.xmdiode.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xcmfb.xmrefload.msky130_fd_pr__pfet_01v8 )
set parts = ( onoise.m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xopamp.xminp.msky130_fd_pr__nfet_01v8.id onoise.m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8.1overf onoise.m.xdut.xopamp.xmloadn.msky130_fd_pr__pfet_01v8.id )
foreach name $parts
  let share = $name[1] / total * 100
  echo "part: $name $&share %"
end
foreach name $contributors
  let share = $name[1] / total * 100
  echo "share: $name $&share %"
end
setplot noise2
let rms_nv = sqrt(inoise_total ^ 2 / 3e6) * 1e9
echo "amp_vn_nv = $&rms_nv"
.endc
.end
