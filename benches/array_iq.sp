array: I and Q bank capacitance and wiring loads of the biquad's array over the bank code
.include ../spice/ossiq_caparray.spice

xarr a_i1p f_i1p g1_i1p g2_i1p g4_i1p g8_i1p a_i1n f_i1n g1_i1n g2_i1n g4_i1n g8_i1n
+ a_q1p f_q1p g1_q1p g2_q1p g4_q1p g8_q1p a_q1n f_q1n g1_q1n g2_q1n g4_q1n g8_q1n
+ a_i2p f_i2p g1_i2p g2_i2p g4_i2p g8_i2p a_i2n f_i2n g1_i2n g2_i2n g4_i2n g8_i2n
+ a_q2p f_q2p g1_q2p g2_q2p g4_q2p g8_q2p a_q2n f_q2n g1_q2n g2_q2n g4_q2n g8_q2n vss ossiq_caparray

* every port held by a source: one port is driven at a time, and the currents into the
* others give the transcapacitances, so the other banks and groups sit at vss; vss has a
* source of its own, which leaves the substrate as the only path straight to ground
vvss vss 0 0
va_i1p a_i1p 0 dc 0 ac 0
va_i1n a_i1n 0 dc 0 ac 0
va_q1p a_q1p 0 dc 0 ac 0
va_q1n a_q1n 0 dc 0 ac 0
va_i2p a_i2p 0 dc 0 ac 0
va_i2n a_i2n 0 dc 0 ac 0
va_q2p a_q2p 0 dc 0 ac 0
va_q2n a_q2n 0 dc 0 ac 0
vf_i1p f_i1p 0 dc 0 ac 0
vf_i1n f_i1n 0 dc 0 ac 0
vf_q1p f_q1p 0 dc 0 ac 0
vf_q1n f_q1n 0 dc 0 ac 0
vf_i2p f_i2p 0 dc 0 ac 0
vf_i2n f_i2n 0 dc 0 ac 0
vf_q2p f_q2p 0 dc 0 ac 0
vf_q2n f_q2n 0 dc 0 ac 0
vg1_i1p g1_i1p 0 dc 0 ac 0
vg1_i1n g1_i1n 0 dc 0 ac 0
vg1_q1p g1_q1p 0 dc 0 ac 0
vg1_q1n g1_q1n 0 dc 0 ac 0
vg1_i2p g1_i2p 0 dc 0 ac 0
vg1_i2n g1_i2n 0 dc 0 ac 0
vg1_q2p g1_q2p 0 dc 0 ac 0
vg1_q2n g1_q2n 0 dc 0 ac 0
vg2_i1p g2_i1p 0 dc 0 ac 0
vg2_i1n g2_i1n 0 dc 0 ac 0
vg2_q1p g2_q1p 0 dc 0 ac 0
vg2_q1n g2_q1n 0 dc 0 ac 0
vg2_i2p g2_i2p 0 dc 0 ac 0
vg2_i2n g2_i2n 0 dc 0 ac 0
vg2_q2p g2_q2p 0 dc 0 ac 0
vg2_q2n g2_q2n 0 dc 0 ac 0
vg4_i1p g4_i1p 0 dc 0 ac 0
vg4_i1n g4_i1n 0 dc 0 ac 0
vg4_q1p g4_q1p 0 dc 0 ac 0
vg4_q1n g4_q1n 0 dc 0 ac 0
vg4_i2p g4_i2p 0 dc 0 ac 0
vg4_i2n g4_i2n 0 dc 0 ac 0
vg4_q2p g4_q2p 0 dc 0 ac 0
vg4_q2n g4_q2n 0 dc 0 ac 0
vg8_i1p g8_i1p 0 dc 0 ac 0
vg8_i1n g8_i1n 0 dc 0 ac 0
vg8_q1p g8_q1p 0 dc 0 ac 0
vg8_q1n g8_q1n 0 dc 0 ac 0
vg8_i2p g8_i2p 0 dc 0 ac 0
vg8_i2n g8_i2n 0 dc 0 ac 0
vg8_q2p g8_q2p 0 dc 0 ac 0
vg8_q2n g8_q2n 0 dc 0 ac 0

.control
set banks = ( i1p i1n q1p q1n i2p i2n q2p q2n )
set nodes = ( f g1 g2 g4 g8 )
save vvss#branch
foreach bank $banks
  foreach node a $nodes
    save v{$node}_{$bank}#branch
  end
end

let omega = 2 * pi * 1e6

* capacitance matrix at 1 MHz, one row for each driven port, read by tools/array_loads.py;
* the driven port's own entry is minus its total capacitance
foreach bank $banks
  foreach node a $nodes
    alter v{$node}_{$bank} acmag = 1
    ac lin 1 1meg 1meg
    set acplot = $curplot
    setplot const
    foreach other $banks
      foreach held a $nodes
        let c_now = real(imag({$acplot}.v{$held}_{$other}#branch) / omega)
        echo "capacitance {$node}_{$bank} {$held}_{$other} $&c_now"
      end
    end
    let c_now = real(imag({$acplot}.vvss#branch) / omega)
    echo "capacitance {$node}_{$bank} vss $&c_now"
    alter v{$node}_{$bank} acmag = 0
  end
end

* transcapacitance from a to each node of its own bank, kept in the constant plot
let reached = 0
foreach bank $banks
  alter va_{$bank} acmag = 1
  ac lin 1 1meg 1meg
  set acplot = $curplot
  setplot const
  foreach node $nodes
    let c_{$node}_{$bank} = real(imag({$acplot}.v{$node}_{$bank}#branch) / omega)
    let c_now = c_{$node}_{$bank}
    if c_now > 1e-13
      let reached = reached + 1
    end
  end
  alter va_{$bank} acmag = 0
end
if reached < 40
  echo "array: only $&reached of 40 bank nodes reached, run void"
  quit 1
end

* bank at each code: f joined with the groups that the code selects
let worst = -1
set worst_pair = none
foreach stage 1 2
  foreach side p n
    let code = 0
    while code < 16
      let bit1 = code - 2 * floor(code / 2)
      let bit2 = floor(code / 2) - 2 * floor(code / 4)
      let bit4 = floor(code / 4) - 2 * floor(code / 8)
      let bit8 = floor(code / 8)
      let bank_i = c_f_i{$stage}{$side} + bit1 * c_g1_i{$stage}{$side} + bit2 * c_g2_i{$stage}{$side} + bit4 * c_g4_i{$stage}{$side} + bit8 * c_g8_i{$stage}{$side}
      let bank_q = c_f_q{$stage}{$side} + bit1 * c_g1_q{$stage}{$side} + bit2 * c_g2_q{$stage}{$side} + bit4 * c_g4_q{$stage}{$side} + bit8 * c_g8_q{$stage}{$side}
      let error = 200 * abs(bank_i - bank_q) / (bank_i + bank_q)
      if error > worst
        let worst = error
        set worst_pair = "i{$stage}{$side} and q{$stage}{$side} at code $&code"
      end
      let code = code + 1
    end
  end
end
if worst < 0
  echo "array: no pair compared, run void"
  quit 1
end
let c0_pf = c_f_i1p * 1e12
let c15_pf = (c_f_i1p + c_g1_i1p + c_g2_i1p + c_g4_i1p + c_g8_i1p) * 1e12
echo "array: i1p is $&c0_pf pF at code 0 and $&c15_pf pF at code 15"
echo "array: worst pair $worst_pair"
echo "iq_error_pct = $&worst"
.endc
.end
