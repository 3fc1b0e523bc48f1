loops: differential and common-mode loop gain of each opamp in the filter
.include ../build/ossiq_core_loops.spice
.include harness.inc

* every ac sweep repeats the .op, whose nodeset rows cost about half as much under klu
.option klu

.control
.include tune.inc
.include cmcheck.inc

* inputs quiet, so the probes are the only ac drive
alter vip acmag = 0
alter vin acmag = 0
alter vqp acmag = 0
alter vqn acmag = 0

* probes of the six amplifiers, in core order
set modes = ( diff cm )
set amps = ( xa1 xa2 xa3 xa4 xa5 xa6 )
set vprobep = ( @v.xdut.xa1.vloopp @v.xdut.xa2.vloopp @v.xdut.xa3.vloopp @v.xdut.xa4.vloopp @v.xdut.xa5.vloopp @v.xdut.xa6.vloopp )
set vproben = ( @v.xdut.xa1.vloopn @v.xdut.xa2.vloopn @v.xdut.xa3.vloopn @v.xdut.xa4.vloopn @v.xdut.xa5.vloopn @v.xdut.xa6.vloopn )
set iprobep = ( @i.xdut.xa1.iloopp @i.xdut.xa2.iloopp @i.xdut.xa3.iloopp @i.xdut.xa4.iloopp @i.xdut.xa5.iloopp @i.xdut.xa6.iloopp )
set iproben = ( @i.xdut.xa1.iloopn @i.xdut.xa2.iloopn @i.xdut.xa3.iloopn @i.xdut.xa4.iloopn @i.xdut.xa5.iloopn @i.xdut.xa6.iloopn )
set nodep = ( xdut.xa1.loopp xdut.xa2.loopp xdut.xa3.loopp xdut.xa4.loopp xdut.xa5.loopp xdut.xa6.loopp )
set noden = ( xdut.xa1.loopn xdut.xa2.loopn xdut.xa3.loopn xdut.xa4.loopn xdut.xa5.loopn xdut.xa6.loopn )
set branchp = ( v.xdut.xa1.vloopp#branch v.xdut.xa2.vloopp#branch v.xdut.xa3.vloopp#branch v.xdut.xa4.vloopp#branch v.xdut.xa5.vloopp#branch v.xdut.xa6.vloopp#branch )
set branchn = ( v.xdut.xa1.vloopn#branch v.xdut.xa2.vloopn#branch v.xdut.xa3.vloopn#branch v.xdut.xa4.vloopn#branch v.xdut.xa5.vloopn#branch v.xdut.xa6.vloopn#branch )
save $nodep $noden $branchp $branchn

* codes 0, 15 and the tuned one
set tuned_bits = ( $tune_bits )
set passes = ( 1 2 3 )
if $tune_code = 0 | $tune_code = 15
  set passes = ( 1 2 )
end

set worst_diff = 1e99
set worst_cm = 1e99
set worst_diff_at = none
set worst_cm_at = none

foreach pass $passes
  if $pass = 1
    set bits = ( 0 0 0 0 )
  end
  if $pass = 2
    set bits = ( 1 1 1 1 )
  end
  if $pass = 3
    set bits = ( $tuned_bits )
  end
  let level0 = $bits[4] * $tune_vdd
  let level1 = $bits[3] * $tune_vdd
  let level2 = $bits[2] * $tune_vdd
  let level3 = $bits[1] * $tune_vdd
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
  let code_now = 8 * $bits[1] + 4 * $bits[2] + 2 * $bits[3] + $bits[4]
  set code_now = "$&code_now"

  foreach k 1 2 3 4 5 6
    foreach m 1 2
      * the n side is driven in antiphase for the differential loop, in phase for common mode
      set mode = $modes[$m]
      set phase_n = 180
      if $m = 2
        set phase_n = 0
      end

      * voltage injection
      * below about 10 MHz one amplifier's loop runs through the filter's own resonance and
      * the cross-coupled path, so the sweep starts above the passband and the phase is
      * taken modulo 360 degrees at the amplifier's own unity crossings
      alter $vprobep[$k][acmag] = 1
      alter $vproben[$k][acmag] = 1
      alter $vproben[$k][acphase] = $phase_n
      ac dec 30 10meg 3g
      if $m = 2
        let v_amp = (v($nodep[$k]) + v($noden[$k])) / 2
        let v_load = v_amp - 1
      else
        let v_amp = v($nodep[$k]) - v($noden[$k])
        let v_load = v_amp - 2
      end
      set voltage_plot = $curplot
      alter $vprobep[$k][acmag] = 0
      alter $vproben[$k][acmag] = 0
      alter $vproben[$k][acphase] = 0

      * current injection into the opamp side
      alter $iprobep[$k][acmag] = 1
      alter $iproben[$k][acmag] = 1
      alter $iproben[$k][acphase] = $phase_n
      ac dec 30 10meg 3g
      if $m = 2
        let j_load = ($branchp[$k] + $branchn[$k]) / 2
        let i_inject = 1
      else
        let j_load = $branchp[$k] - $branchn[$k]
        let i_inject = 2
      end
      alter $iprobep[$k][acmag] = 0
      alter $iproben[$k][acmag] = 0
      alter $iproben[$k][acphase] = 0

      * loop gain from both injections, t = (tv ti - 1) / (tv + ti + 2) with tv = -v_amp / v_load
      * and ti = (i_inject - j_load) / j_load, multiplied out so that an ideal source at either
      * side of the break cannot divide by zero
      let v_amp = {$voltage_plot}.v_amp
      let v_load = {$voltage_plot}.v_load
      let t_loop = (-v_amp * (i_inject - j_load) - j_load * v_load) / (-v_amp * j_load + (i_inject + j_load) * v_load)
      let t_db = db(t_loop)
      let t_phase = cph(t_loop) * 180 / pi
      let points = length(t_db)
      let low_db = t_db[0]
      let high_db = t_db[points - 1]
      set where = "$amps[$k] $mode code $code_now"
      if low_db < 0 | high_db > 0
        echo "loops: $where has no unity crossing in the sweep, run void"
        quit 1
      end
      let f_first = -1
      let f_last = -1
      meas ac f_first when t_db=0 fall=1
      meas ac f_last when t_db=0 fall=last
      if f_first < 0 | f_last < 0
        echo "loops: $where unity crossing not found, run void"
        quit 1
      end
      meas ac phase_first find t_phase at=$&f_first
      meas ac phase_last find t_phase at=$&f_last
      let margin_first = 180 + phase_first - 360 * floor((180 + phase_first + 180) / 360)
      let margin_last = 180 + phase_last - 360 * floor((180 + phase_last + 180) / 360)
      let margin = margin_first
      if margin_last < margin
        let margin = margin_last
      end
      let unity_mhz = f_last / 1e6
      echo "margin: $where $&margin deg at $&unity_mhz MHz"

      if $m = 2
        let worst = $worst_cm
        if margin < worst
          set worst_cm = "$&margin"
          set worst_cm_at = "$where"
        end
      else
        let worst = $worst_diff
        if margin < worst
          set worst_diff = "$&margin"
          set worst_diff_at = "$where"
        end
      end
      destroy all
    end
  end
end

echo "worst differential: $worst_diff_at"
echo "worst common mode: $worst_cm_at"
echo "pm_diff_deg = $worst_diff"
echo "pm_cm_deg = $worst_cm"
.endc
.end
