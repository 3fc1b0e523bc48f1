atest_select: every select code against one tap, high above the others and then low below them
.include ../spice/ossiq_atest.spice

vsup vdd 0 {vdd}

vt1 t1 0 0.6
vt2 t2 0 0.6
vt3 t3 0 0.6
vt4 t4 0 0.6
vt5 t5 0 0.6
vt6 t6 0 0.6
vt7 t7 0 0.6
vt8 t8 0 0.6
vt9 t9 0 0.6
vt10 t10 0 0.6
vt11 t11 0 0.6
vt12 t12 0 0.6
vt13 t13 0 0.6
vt14 t14 0 0.6

vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* pad load
cpad atest 0 10p
rpad atest 0 1meg

xmux atest t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 sel0 sel1 sel2 sel3 vdd 0 ossiq_atest

.control
op
let vnom = v(vdd)
set vnom = "$&vnom"
set wrong = 0
set rmax = 0
set rmin = 1e12

* the tapped node at 1.0 V over the rest at 0.6 V, then at 0.6 V under the rest at 1.0 V,
* so that an off switch that leaks or a well junction that conducts shows in one of the two
foreach order 1 2
  if $order = 1
    set tapped = 1.0
    set rest = 0.6
  else
    set tapped = 0.6
    set rest = 1.0
  end
  foreach idle 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter vt$idle dc = $rest
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let b0 = $code - 2 * floor($code / 2)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let b3 = floor($code / 8)
    let l0 = b0 * $vnom
    let l1 = b1 * $vnom
    let l2 = b2 * $vnom
    let l3 = b3 * $vnom
    alter vsel0 dc = $&l0
    alter vsel1 dc = $&l1
    alter vsel2 dc = $&l2
    alter vsel3 dc = $&l3
    if $code > 0 & $code < 15
      alter vt$code dc = $tapped
    end
    op
    let pad = v(atest)
    let bad = $wrong
    if $code = 0 | $code = 15
      if abs(pad) > 1m
        let bad = bad + 1
      end
      echo "order $order code $code pad $&pad off"
    else
      * a reading within 20 mV of the tapped level can only come from the tapped node
      if abs(pad - $tapped) > 20m + $tapped * 0.1
        let bad = bad + 1
      end
      if $order = 1 & pad < 0.65
        let bad = bad + 1
      end
      if $order = 2 & pad > 0.6
        let bad = bad + 1
      end
      let path = 1e6 * ($tapped - pad) / pad
      let top = $rmax
      let bottom = $rmin
      if path > top
        set rmax = "$&path"
      end
      if path < bottom
        set rmin = "$&path"
      end
      echo "order $order code $code pad $&pad path $&path"
      alter vt$code dc = $rest
    end
    set wrong = "$&bad"
  end
end
let path_max_kohm = $rmax / 1000
let path_min_kohm = $rmin / 1000
echo "wrong_codes = $wrong"
echo "path_max_kohm = $&path_max_kohm"
echo "path_min_kohm = $&path_min_kohm"
.endc
.end
