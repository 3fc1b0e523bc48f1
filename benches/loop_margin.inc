* loop margins at the break vloopp/vloopn, iloopp/iloopn
* the deck names its codes in margin_codes and holds the bank code in .param code
set margin_modes = ( diff cm )
set margin_worst = 1e99
set margin_worst_at = none

foreach code_now $margin_codes
  alterparam code = $code_now
  reset
  save loopp loopn outp outn vcm vloopp#branch vloopn#branch

  * a dead amplifier has a second operating point with its outputs near 0 V
  op
  let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  echo "output common mode at code $code_now: $&out_cm_mv mV from vcm"
  if abs(out_cm_mv) > 100
    echo "loop_margin: code $code_now has its outputs away from vcm, run void"
    quit 1
  end
  destroy all

  foreach m 1 2
    * the n side is driven in antiphase for the differential loop, in phase for common mode
    set mode = $margin_modes[$m]
    set phase_n = 180
    if $m = 2
      set phase_n = 0
    end

    * voltage injection
    alter vloopp acmag = 1
    alter vloopn acmag = 1
    alter vloopn acphase = $phase_n
    ac dec 30 1meg 3g
    if $m = 2
      let v_amp = (v(loopp) + v(loopn)) / 2
      let v_load = v_amp - 1
    else
      let v_amp = v(loopp) - v(loopn)
      let v_load = v_amp - 2
    end
    set voltage_plot = $curplot
    alter vloopp acmag = 0
    alter vloopn acmag = 0
    alter vloopn acphase = 0

    * current injection into the amplifier side
    alter iloopp acmag = 1
    alter iloopn acmag = 1
    alter iloopn acphase = $phase_n
    ac dec 30 1meg 3g
    if $m = 2
      let j_load = (i(vloopp) + i(vloopn)) / 2
      let i_inject = 1
    else
      let j_load = i(vloopp) - i(vloopn)
      let i_inject = 2
    end
    alter iloopp acmag = 0
    alter iloopn acmag = 0
    alter iloopn acphase = 0

    * t = (tv ti - 1) / (tv + ti + 2) with tv = -v_amp / v_load and ti = (i_inject - j_load) / j_load,
    * multiplied out so that an ideal source at either side of the break cannot divide by zero
    let v_amp = {$voltage_plot}.v_amp
    let v_load = {$voltage_plot}.v_load
    let t_loop = (-v_amp * (i_inject - j_load) - j_load * v_load) / (-v_amp * j_load + (i_inject + j_load) * v_load)
    let t_db = db(t_loop)
    let t_phase = cph(t_loop) * 180 / pi
    let points = length(t_db)
    let low_db = t_db[0]
    let high_db = t_db[points - 1]
    set where = "$mode code $code_now"
    if low_db < 0 | high_db > 0
      echo "loop_margin: $where has no unity crossing in the sweep, run void"
      quit 1
    end
    let f_first = -1
    let f_last = -1
    meas ac f_first when t_db=0 fall=1
    meas ac f_last when t_db=0 fall=last
    if f_first < 0 | f_last < 0
      echo "loop_margin: $where unity crossing not found, run void"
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

    * a nan from the arithmetic fails both comparisons
    let margin_valid = 0
    if margin >= -180
      if margin <= 180
        let margin_valid = 1
      end
    end
    if margin_valid = 0
      echo "loop_margin: $where gave no margin, run void"
      quit 1
    end

    let unity_mhz = f_last / 1e6
    echo "margin: $where $&margin deg at $&unity_mhz MHz"
    set figure = pm_{$mode}_code{$code_now}_deg
    echo "$figure = $&margin"
    let worst = $margin_worst
    if margin < worst
      set margin_worst = "$&margin"
      set margin_worst_at = "$where"
    end
    destroy all
  end
end

let worst = $margin_worst
if worst > 180
  echo "loop_margin: no margin measured, run void"
  quit 1
end
echo "worst: $margin_worst_at"
echo "pm_deg = $margin_worst"
