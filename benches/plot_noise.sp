plot_noise: noise density referred to the I input at the tuned code
.include ../spice/ossiq_core.spice
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
save vdd outip outin
.include tune.inc

* .noise saves nothing under a save list
delete all

* the noise bench's own analysis, for its total
noise v(outip, outin) vip dec 50 1meg 4meg
setplot noise2
let total_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&total_uvrms"
set total_uvrms = "$&total_uvrms"
destroy all

* density, 0.3 to 10 MHz
noise v(outip, outin) vip dec 50 0.3meg 10meg
setplot noise1
let density = inoise_spectrum
let total_uvrms = real(frequency) * 0 + $total_uvrms
let code = real(frequency) * 0 + tune_now
wrdata plot_noise.dat density total_uvrms code
.endc
.end
