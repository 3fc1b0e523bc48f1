power: supply power at the tuned code, idle

* klu loads and factors the core about 1.6 times faster than sparse, with the same figures
.option klu

.include ../spice/ossiq_core.spice
.include harness.inc

.control
.include tune.inc
.include cmcheck.inc

* idle transient from the operating point
tran 5n 3u 1u
meas tran supply_current avg i(vsup) from=1u to=3u
let p_mw = -supply_current * $tune_vdd * 1000
echo "p_mw = $&p_mw"
.endc
.end
