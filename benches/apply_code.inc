* apply the tuned code
let level0 = $tune_bits[4] * $tune_vdd
let level1 = $tune_bits[3] * $tune_vdd
let level2 = $tune_bits[2] * $tune_vdd
let level3 = $tune_bits[1] * $tune_vdd
alter vc0 dc = $&level0
alter vc1 dc = $&level1
alter vc2 dc = $&level2
alter vc3 dc = $&level3
let levelb0 = $tune_vdd - level0
let levelb1 = $tune_vdd - level1
let levelb2 = $tune_vdd - level2
let levelb3 = $tune_vdd - level3
alter vcb0 dc = $&levelb0
alter vcb1 dc = $&levelb1
alter vcb2 dc = $&levelb2
alter vcb3 dc = $&levelb3
echo "code = $tune_code"
