* gemlin common-mode loop bench
* ---------------------------------------------------------------------------
* cm.sp    Common-mode loop: loop gain, kick and supply-step recovery
* ---------------------------------------------------------------------------

.option method=trap

* 20 mV supply steps at 820 ns (up) and 1220 ns (down)
vdd vdd 0 dc {vdd} pwl(0 {vdd} 820n {vdd} 821n {vdd+0.02} 1220n {vdd+0.02} 1221n {vdd})

* Vdiff, held by a differential-only conductance
vvd vd 0 0

* ---------------------------------------------------------------------------
* Control nodes with their loads
* ---------------------------------------------------------------------------

xref vdd 0 vdd nref pref ref_bias
xcpp vdd 0 0 vdd 0 vdd nref pref 0 hold_p vcm vctrl_p cp_half
xcpn vdd 0 0 vdd 0 vdd nref pref 0 hold_n vcm vctrl_n cp_half
xlev vdd 0 0 vcm hold_p hold_n preset_level
xcp vctrl_p 0 cap_cmim w=24.5u l=24.5u
xcn vctrl_n 0 cap_cmim w=24.5u l=24.5u
xline vdd 0 nref vctrl_p vctrl_n 0 vdd 0 0 0 0 n1 n2 n3 n4 vcdl

* The pumps idle with preset low, so nothing but the common-mode loop holds
* the mean, and Vdiff would float. Equal and opposite currents into the two
* nodes hold Vdiff at v(vd) without touching the common mode.
ghp 0 vctrl_p cur={10u*(v(vd)-v(vctrl_p)+v(vctrl_n))}
ghn vctrl_n 0 cur={10u*(v(vd)-v(vctrl_p)+v(vctrl_n))}

* ---------------------------------------------------------------------------
* Common-mode loop, its returned current and the test currents
* ---------------------------------------------------------------------------

* The outputs are current sources, so the current that they return against
* the current injected gives the loop gain with the loop closed. The same
* sources take 1 uA out of both nodes for 20 ns at 20 ns and put 1 uA into
* both at 420 ns in the transient.
xcm vdd 0 vctrl_p vctrl_n out_p out_n nref vcm cmfb
vret_p out_p vctrl_p 0
vret_n out_n vctrl_n 0
ikick_p vctrl_p 0 dc 0 ac -1 pwl(0 0 20n 0 20.1n 1u 40n 1u 40.1n 0 420n 0 420.1n -1u 440n -1u 440.1n 0)
ikick_n vctrl_n 0 dc 0 ac -1 pwl(0 0 20n 0 20.1n 1u 40n 1u 40.1n 0 420n 0 420.1n -1u 440n -1u 440.1n 0)

.control
set num_threads=1
set noaskquit

* The crossover and phase margin come from the loop gain of the mean. Both
* returned currents are averaged, because at a nonzero Vdiff the two sides
* return slightly different currents, and one side alone would add the
* differential mode that the hold conductance closes. The frequency at
* which the phase reaches -135 degrees stands for the lowest internal
* pole, because the node pole lies below 100 kHz.
set crossover = 1e12
set margin = 360
set pole = 1e12
set fine = 0
set dip = 0
set offset = 0
set out_kick = 0
set in_kick = 0
set rise = 0
set fall = 0
foreach level 0 0.25 -0.25
  alter vvd dc=$level
  op
  let held = abs((v(vctrl_p) + v(vctrl_n))/2 - v(vcm))
  if held > $offset
    set offset = $&held
  end

  ac dec 50 10k 1g
  let returned = (i(vret_p) + i(vret_n))/2
  let loop = -returned/(1 + returned)
  let gain = abs(loop)
  let phase = 180/pi*cph(loop)
  meas ac unity when gain=1
  meas ac unity_phase find phase at=unity
  meas ac lag when phase=-135
  let pm = 180 + unity_phase
  if unity < $crossover
    set crossover = $&unity
  end
  if pm < $margin
    set margin = $&pm
  end
  if lag < $pole
    set pole = $&lag
  end

  * Four events of 400 ns each: kick out, kick in, supply up, supply down.
  * Each recovery runs from the event to the last time the mean is more
  * than 1 mV from its final value. The kicks and the fall back to the
  * nominal supply end where the run began, so they are judged against the
  * mean at 20 ns. Only the raised supply has a new final value, which is
  * taken at the end of its window.
  tran 0.5n 1620n
  let mean = (v(vctrl_p) + v(vctrl_n))/2 - v(vcm)
  let away = abs(mean - mean[0])
  meas tran deepest max away from=0 to=420n
  meas tran back_fine when away=0.2m fall=last from=0 to=420n
  if deepest > $dip
    set dip = $&deepest
  end
  if back_fine - 20n > $fine
    let value = back_fine - 20n
    set fine = $&value
  end

  set event = 0
  foreach start 20n 420n 820n 1220n
    let event = $event + 1
    set event = $&event
    let stop = $start + 399n
    let settled = 20n
    if $event = 3
      let settled = stop
    end
    meas tran final find mean at=$&settled
    let outside = (abs(mean - final) gt 1m) * (time gt $start) * (time lt stop)
    let recovery = 0
    if vecmax(outside) > 0.5
      meas tran back when outside=0.5 fall=last
      let recovery = back - $start
    end
    if $event = 1
      if recovery > $out_kick
        set out_kick = $&recovery
      end
    end
    if $event = 2
      if recovery > $in_kick
        set in_kick = $&recovery
      end
    end
    if $event = 3
      if recovery > $rise
        set rise = $&recovery
      end
    end
    if $event = 4
      if recovery > $fall
        set fall = $&recovery
      end
    end
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let crossover_mhz = $crossover/1e6
let phase_margin_deg = $margin
let pole_mhz = $pole/1e6
let kick_ns = $out_kick*1e9
let kick_in_ns = $in_kick*1e9
let supply_rise_ns = $rise*1e9
let supply_fall_ns = $fall*1e9
let kick_fine_ns = $fine*1e9
let kick_dip_mv = $dip*1e3
let held_offset_mv = $offset*1e3
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "pole_mhz = $&pole_mhz"
echo "kick_ns = $&kick_ns"
echo "kick_in_ns = $&kick_in_ns"
echo "supply_rise_ns = $&supply_rise_ns"
echo "supply_fall_ns = $&supply_fall_ns"
echo "kick_fine_ns = $&kick_fine_ns"
echo "kick_dip_mv = $&kick_dip_mv"
echo "held_offset_mv = $&held_offset_mv"
.endc
.end
