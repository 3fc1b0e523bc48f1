bias_loop: loop gain of the bias reference's V_GS/R loop and constant gm core
* the copy of ossiq_bias with loop break probes, written beside the deck by tools/bias_loop.py
.include ossiq_bias_loop.spice

vsup vdd 0 {vdd}

* receiver diodes as in the opamp, cmfb and replica
xdig1a ig1a ig1a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig1b ig1b ig1b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic1a ic1a ic1a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdic1b ic1b ic1b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdig2a ig2a ig2a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig2b ig2b ig2b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic2a ic2a ic2a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdic2b ic2b ic2b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdig3a ig3a ig3a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig3b ig3b ig3b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic3a ic3a ic3a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdic3b ic3b ic3b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdig4a ig4a ig4a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig4b ig4b ig4b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic4a ic4a ic4a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdic4b ic4b ic4b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdig5a ig5a ig5a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig5b ig5b ig5b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic5a ic5a ic5a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdic5b ic5b ic5b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdig6a ig6a ig6a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdig6b ig6b ig6b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic6a ic6a ic6a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdic6b ic6b ic6b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbias vdd 0 ig1a ig1b ic1a ic1b ig2a ig2b ic2a ic2b ig3a ig3b ic3a ic3b ig4a ig4b ic4a ic4b ig5a ig5b ic5a ic5b ig6a ig6b ic6a ic6b vtap 0 vdd ossiq_bias_loop

.control
* probes at the gate of mvgs (V_GS/R loop) and at the gate of mpref (constant gm core)
set names = ( vgsr cgm )
set vprobes = ( @v.xbias.vprobevgs @v.xbias.vprobegm )
set iprobes = ( @i.xbias.iprobevgs @i.xbias.iprobegm )
set drivers = ( xbias.vgs xbias.pgate )
set branches = ( v.xbias.vprobevgs#branch v.xbias.vprobegm#branch )
save $drivers $branches

set worst = 1e99
set worst_unity = 0
set worst_at = none

foreach k 1 2
  * voltage injection
  alter $vprobes[$k][acmag] = 1
  ac dec 60 10 10g
  let v_driver = v($drivers[$k])
  let v_load = v_driver - 1
  set voltage_plot = $curplot
  alter $vprobes[$k][acmag] = 0

  * current injection into the driving side
  alter $iprobes[$k][acmag] = 1
  ac dec 60 10 10g
  let j_load = $branches[$k]
  alter $iprobes[$k][acmag] = 0

  * t = (tv ti - 1) / (tv + ti + 2) with tv = -v_driver / v_load and ti = (1 - j_load) / j_load,
  * multiplied out as in the loops bench
  let v_driver = {$voltage_plot}.v_driver
  let v_load = {$voltage_plot}.v_load
  let t_loop = (-v_driver * (1 - j_load) - j_load * v_load) / (-v_driver * j_load + (1 + j_load) * v_load)
  let t_db = db(t_loop)
  let t_phase = cph(t_loop) * 180 / pi
  let f_axis = real(frequency)
  let points = length(t_db)
  let low_db = t_db[0]
  let high_db = t_db[points - 1]
  let peak_db = vecmax(t_db)
  set name = $names[$k]
  if high_db > 0
    echo "bias_loop: $name loop gain is above unity at the end of the sweep, run void"
    quit 1
  end

  * margin at every unity crossing, interpolated in log frequency
  let crossings = 0
  let margin_low = 1e99
  let unity_low = 0
  let i = 1
  while i < points
    let above_before = t_db[i - 1] ge 0
    let above_now = t_db[i] ge 0
    if above_before ne above_now
      let share = t_db[i - 1] / (t_db[i - 1] - t_db[i])
      let unity = exp(ln(f_axis[i - 1]) + share * (ln(f_axis[i]) - ln(f_axis[i - 1])))
      let phase = t_phase[i - 1] + share * (t_phase[i] - t_phase[i - 1])
      let margin = 180 + phase - 360 * floor((180 + phase + 180) / 360)
      let unity_mhz = unity / 1e6
      echo "margin: $name $&margin deg at $&unity_mhz MHz"
      let crossings = crossings + 1
      if margin < margin_low
        let margin_low = margin
        let unity_low = unity_mhz
      end
    end
    let i = i + 1
  end

  if crossings = 0
    if $k = 1
      echo "bias_loop: vgsr loop has no unity crossing in the sweep, run void"
      quit 1
    end
    echo "margin: $name no unity crossing, peak $&peak_db dB"
  else
    let worst_now = $worst
    if margin_low < worst_now
      set worst = "$&margin_low"
      set worst_unity = "$&unity_low"
      set worst_at = $name
    end
  end
  if $k = 1
    set vgsr_db = "$&low_db"
  else
    set cgm_peak_db = "$&peak_db"
  end
  destroy all
end

echo "worst loop: $worst_at"
echo "bias_pm_deg = $worst"
echo "bias_unity_mhz = $worst_unity"
echo "bias_vgsr_db = $vgsr_db"
echo "bias_cgm_peak_db = $cgm_peak_db"
.endc
.end
