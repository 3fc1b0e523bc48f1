amp_start: recovery of one amplifier in an integrator from outputs held at 0 V
.include ../spice/ossiq_amp.spice
.param code=6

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

* lossy integrator as in stage 1, inputs at vcm
rinp vcm vgp 3.54k
rinn vcm vgn 3.54k
rfp outp vgp 7.07k
rfn outn vgn 7.07k
cip outp vgp 15p
cin outn vgn 15p
rlp outp vcm 4.24k
rln outn vcm 4.24k
clp outp 0 2p
cln outn 0 2p

* outputs held at 0 V for the operating point, then released
.ic v(outp)=0 v(outn)=0
xdut vgn vgp outp outn vcm ibg1 ibg2 ibc1 ibc2 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vss vdd vdd vss ossiq_amp

.control
tran 10n 20u
let common = (v(outp) + v(outn)) / 2
let start_level = common[0]
echo "start_common_v = $&start_level"
meas tran start_s when common=0.99 rise=1
let start_us = start_s * 1e6
let end_level = common[length(common) - 1]
echo "end_common_v = $&end_level"
echo "start_us = $&start_us"
.endc
.end
