plot_centre: centre frequency and edges at every bank code
.include ../spice/ossiq_core.spice
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
save vdd outip outin
op
let vsupply = v(vdd)
set sweep_vdd = "$&vsupply"
setplot const
let sweep_centres = vector(16) * 0
let sweep_lows = vector(16) * 0
let sweep_highs = vector(16) * 0
let sweep_code = 0
destroy all

* every code, set as apply_code.inc sets the tuned one
while sweep_code < 16
  let level3 = floor(sweep_code / 8)
  let level2 = floor(sweep_code / 4) - 2 * level3
  let level1 = floor(sweep_code / 2) - 2 * floor(sweep_code / 4)
  let level0 = sweep_code - 2 * floor(sweep_code / 2)
  let levelb0 = (1 - level0) * $sweep_vdd
  let levelb1 = (1 - level1) * $sweep_vdd
  let levelb2 = (1 - level2) * $sweep_vdd
  let levelb3 = (1 - level3) * $sweep_vdd
  let level0 = level0 * $sweep_vdd
  let level1 = level1 * $sweep_vdd
  let level2 = level2 * $sweep_vdd
  let level3 = level3 * $sweep_vdd
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vcb0 dc = $&levelb0
  alter vcb1 dc = $&levelb1
  alter vcb2 dc = $&levelb2
  alter vcb3 dc = $&levelb3

  * edges 3 dB under the passband maximum, as the code search takes them
  ac dec 40 0.2meg 12meg
  let gain = mag(v(outip) - v(outin))
  let sweep_low = -1
  let sweep_high = -1
  meas ac sweep_peak max gain from=0.5meg to=6meg
  let sweep_level = sweep_peak / sqrt(2)
  meas ac sweep_low when gain=$&sweep_level rise=1
  meas ac sweep_high when gain=$&sweep_level fall=last
  if sweep_low < 0 | sweep_high < 0
    echo "plot_centre: no edge found at code $&sweep_code, run void"
    quit 1
  end
  let sweep_centres[sweep_code] = (sweep_low + sweep_high) / 2
  let sweep_lows[sweep_code] = sweep_low
  let sweep_highs[sweep_code] = sweep_high
  echo "plot_centre: code $&sweep_code edges $&sweep_low $&sweep_high"
  destroy all
  let sweep_code = sweep_code + 1
end

setplot new
let code = vector(16)
let centre = const.sweep_centres
let edge_low = const.sweep_lows
let edge_high = const.sweep_highs
setscale code
wrdata plot_centre.dat centre edge_low edge_high
.endc
.end
