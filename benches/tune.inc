* tuned code search
* the centre (mean of the edges 3 dB below the passband maximum, in .ac under quadrature drive)
* falls as the code adds capacitance, so the search halves the code range down to the two codes
* whose centres lie on either side of 2.5 MHz and takes the closer, the lower code on a tie.
* A visited code whose centre breaks that order voids the run. The search state lives in the
* const plot, and each code's plots are destroyed so that a failed measure leaves no old value behind.
op
let vsupply = v(vdd)
set tune_vdd = "$&vsupply"
setplot const
let tune_centres = vector(16) * 0
let tune_lo = 0
let tune_hi = 15
let tune_now = 0
let tune_halving = 0
let tune_visits = 0
let tune_more = 1
let tune_centre = 0
destroy all
while tune_more
  let tune_halving = 0
  if tune_hi - tune_lo > 1
    let tune_now = floor((tune_lo + tune_hi) / 2)
    let tune_halving = 1
  else
    let tune_now = tune_hi
    if tune_centres[tune_lo] = 0
      let tune_now = tune_lo
    end
  end

  if tune_centres[tune_now] > 0
    let tune_more = 0
  else
    let tune_visits = tune_visits + 1
    if tune_visits > 8
      echo "tune: search did not end, run void"
      quit 1
    end
    let level3 = floor(tune_now / 8)
    let level2 = floor(tune_now / 4) - 2 * level3
    let level1 = floor(tune_now / 2) - 2 * floor(tune_now / 4)
    let level0 = tune_now - 2 * floor(tune_now / 2)
    let levelb0 = (1 - level0) * $tune_vdd
    let levelb1 = (1 - level1) * $tune_vdd
    let levelb2 = (1 - level2) * $tune_vdd
    let levelb3 = (1 - level3) * $tune_vdd
    let level0 = level0 * $tune_vdd
    let level1 = level1 * $tune_vdd
    let level2 = level2 * $tune_vdd
    let level3 = level3 * $tune_vdd
    alter vc0 dc = $&level0
    alter vc1 dc = $&level1
    alter vc2 dc = $&level2
    alter vc3 dc = $&level3
    alter vcb0 dc = $&levelb0
    alter vcb1 dc = $&levelb1
    alter vcb2 dc = $&levelb2
    alter vcb3 dc = $&levelb3
    ac dec 40 0.2meg 12meg
    let gain = mag(v(outip) - v(outin))
    let tune_low = -1
    let tune_high = -1
    meas ac tune_peak max gain from=0.5meg to=6meg
    let tune_level = tune_peak / sqrt(2)
    meas ac tune_low when gain=$&tune_level rise=1
    meas ac tune_high when gain=$&tune_level fall=last
    if tune_low < 0 | tune_high < 0
      echo "tune: no edge found, run void"
      quit 1
    end
    let tune_centre = (tune_low + tune_high) / 2
    echo "tune: code $&tune_now centre $&tune_centre"

    let other = 0
    while other < 16
      if tune_centres[other] > 0
        if other < tune_now & tune_centres[other] <= tune_centre
          echo "tune: centre does not fall with the code, run void"
          quit 1
        end
        if other > tune_now & tune_centres[other] >= tune_centre
          echo "tune: centre does not fall with the code, run void"
          quit 1
        end
      end
      let other = other + 1
    end
    let tune_centres[tune_now] = tune_centre

    if tune_halving
      if tune_centre > 2.5e6
        let tune_lo = tune_now
      else
        let tune_hi = tune_now
      end
    end
    destroy all
  end
end

let tune_now = tune_lo
if abs(tune_centres[tune_hi] - 2.5e6) < abs(tune_centres[tune_lo] - 2.5e6)
  let tune_now = tune_hi
end
set tune_code = "$&tune_now"
let tune_bit3 = floor(tune_now / 8)
let tune_bit2 = floor(tune_now / 4) - 2 * tune_bit3
let tune_bit1 = floor(tune_now / 2) - 2 * floor(tune_now / 4)
let tune_bit0 = tune_now - 2 * floor(tune_now / 2)
set tune_bits = ( "$&tune_bit3" "$&tune_bit2" "$&tune_bit1" "$&tune_bit0" )

.include apply_code.inc
