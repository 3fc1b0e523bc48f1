bias_ref: bias currents into the opamp receiver diodes
.include ../spice/ossiq_bias.spice

vsup vdd 0 {vdd}

* receiver diodes as in the opamp, cmfb and replica
vig1a ig1a dig1a 0
xdig1a dig1a dig1a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vig1b ig1b dig1b 0
xdig1b dig1b dig1b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vic1a ic1a dic1a 0
xdic1a dic1a dic1a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic1b ic1b dic1b 0
xdic1b dic1b dic1b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vig2a ig2a dig2a 0
xdig2a dig2a dig2a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vig2b ig2b dig2b 0
xdig2b dig2b dig2b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vic2a ic2a dic2a 0
xdic2a dic2a dic2a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic2b ic2b dic2b 0
xdic2b dic2b dic2b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vig3a ig3a dig3a 0
xdig3a dig3a dig3a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vig3b ig3b dig3b 0
xdig3b dig3b dig3b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vic3a ic3a dic3a 0
xdic3a dic3a dic3a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic3b ic3b dic3b 0
xdic3b dic3b dic3b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vig4a ig4a dig4a 0
xdig4a dig4a dig4a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vig4b ig4b dig4b 0
xdig4b dig4b dig4b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vic4a ic4a dic4a 0
xdic4a dic4a dic4a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic4b ic4b dic4b 0
xdic4b dic4b dic4b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vig5a ig5a dig5a 0
xdig5a dig5a dig5a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vig5b ig5b dig5b 0
xdig5b dig5b dig5b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vic5a ic5a dic5a 0
xdic5a dic5a dic5a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic5b ic5b dic5b 0
xdic5b dic5b dic5b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vig6a ig6a dig6a 0
xdig6a dig6a dig6a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vig6b ig6b dig6b 0
xdig6b dig6b dig6b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vic6a ic6a dic6a 0
xdic6a dic6a dic6a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic6b ic6b dic6b 0
xdic6b dic6b dic6b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbias vdd 0 ig1a ig1b ic1a ic1b ig2a ig2b ic2a ic2b ig3a ig3b ic3a ic3b ig4a ig4b ic4a ic4b ig5a ig5b ic5a ic5b ig6a ig6b ic6a ic6b vtap 0 vdd ossiq_bias

.control
op
let ig_all = 1e6 * vector(12)
let ic_all = 1e6 * vector(12)
let ig_all[0] = 1e6 * i(vig1a)
let ic_all[0] = 1e6 * i(vic1a)
let ig_all[1] = 1e6 * i(vig1b)
let ic_all[1] = 1e6 * i(vic1b)
let ig_all[2] = 1e6 * i(vig2a)
let ic_all[2] = 1e6 * i(vic2a)
let ig_all[3] = 1e6 * i(vig2b)
let ic_all[3] = 1e6 * i(vic2b)
let ig_all[4] = 1e6 * i(vig3a)
let ic_all[4] = 1e6 * i(vic3a)
let ig_all[5] = 1e6 * i(vig3b)
let ic_all[5] = 1e6 * i(vic3b)
let ig_all[6] = 1e6 * i(vig4a)
let ic_all[6] = 1e6 * i(vic4a)
let ig_all[7] = 1e6 * i(vig4b)
let ic_all[7] = 1e6 * i(vic4b)
let ig_all[8] = 1e6 * i(vig5a)
let ic_all[8] = 1e6 * i(vic5a)
let ig_all[9] = 1e6 * i(vig5b)
let ic_all[9] = 1e6 * i(vic5b)
let ig_all[10] = 1e6 * i(vig6a)
let ic_all[10] = 1e6 * i(vic6a)
let ig_all[11] = 1e6 * i(vig6b)
let ic_all[11] = 1e6 * i(vic6b)
let ig_min_ua = vecmin(ig_all)
let ig_max_ua = vecmax(ig_all)
let ic_min_ua = vecmin(ic_all)
let ic_max_ua = vecmax(ic_all)
let vnom = v(vdd)
set vnom = "$&vnom"
let supply_ua = -1e6 * i(vsup)
let core_ua = supply_ua - 12 * mean(ig_all) - 12 * mean(ic_all)
let vtap_v = v(vtap)
echo "ig_min_ua = $&ig_min_ua"
echo "ig_max_ua = $&ig_max_ua"
echo "ic_min_ua = $&ic_min_ua"
echo "ic_max_ua = $&ic_max_ua"
echo "supply_ua = $&supply_ua"
echo "core_ua = $&core_ua"
echo "vtap_v = $&vtap_v"
destroy all

* start-up from a 1 us supply ramp, every output within 1% of its final value
alter vsup pwl = [ 0 0 1e-6 $vnom ]
tran 5n 11u uic
meas tran ig_end find i(vig1a) at=10.9u
meas tran ic_end find i(vic1a) at=10.9u
let window = (time gt 1e-6) * (time lt 10.9e-6)
let ig_out = abs(i(vig1a) - ig_end) gt 0.01 * abs(ig_end)
let ic_out = abs(i(vic1a) - ic_end) gt 0.01 * abs(ic_end)
let last = vecmax(time * (ig_out + ic_out) * window)
let ramp_settle_us = 0
if last > 1e-6
  let ramp_settle_us = (last - 1e-6) * 1e6
end
let ramp_ig_ua = ig_end * 1e6
let ramp_ic_ua = ic_end * 1e6
echo "ramp_ig_ua = $&ramp_ig_ua"
echo "ramp_ic_ua = $&ramp_ic_ua"
echo "ramp_settle_us = $&ramp_settle_us"
.endc
.end
