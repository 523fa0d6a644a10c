* gemlin common-mode loop bench
* ---------------------------------------------------------------------------
* cm.sp    Common-mode loop: loop gain and kick recovery
* ---------------------------------------------------------------------------

.option method=trap

vdd vdd 0 {vdd}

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
* Common-mode loop, its returned current and the test current
* ---------------------------------------------------------------------------

* The outputs are cascoded, so the current that they return against the
* current injected gives the loop gain with the loop closed. The same
* sources take 1 uA out of both nodes for 20 ns in the transient.
xcm vdd 0 vctrl_p vctrl_n out_p out_n nref vcm cmfb
vret_p out_p vctrl_p 0
vret_n out_n vctrl_n 0
ikick_p vctrl_p 0 dc 0 ac -1 pwl(0 0 20n 0 20.1n 1u 40n 1u 40.1n 0)
ikick_n vctrl_n 0 dc 0 ac -1 pwl(0 0 20n 0 20.1n 1u 40n 1u 40.1n 0)

.control
set noaskquit

* The crossover and phase margin come from the loop gain. The
* frequency at which the phase reaches -135 degrees stands for the lowest
* internal pole, because the node pole lies below 100 kHz.
set crossover = 1e12
set margin = 360
set pole = 1e12
set recovery = 0
set fine = 0
set dip = 0
set offset = 0
foreach level 0 0.25 -0.25
  alter vvd dc=$level
  op
  let held = abs((v(vctrl_p) + v(vctrl_n))/2 - v(vcm))
  if held > $offset
    set offset = $&held
  end

  ac dec 50 10k 1g
  let loop = -i(vret_p)/(1 + i(vret_p))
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

  tran 0.2n 600n
  let mean = (v(vctrl_p) + v(vctrl_n))/2 - v(vcm)
  let away = abs(mean - mean[0])
  meas tran deepest max away
  meas tran back when away=1m fall=last
  meas tran back_fine when away=0.2m fall=last
  if deepest > $dip
    set dip = $&deepest
  end
  if back - 20n > $recovery
    let value = back - 20n
    set recovery = $&value
  end
  if back_fine - 20n > $fine
    let value = back_fine - 20n
    set fine = $&value
  end
end

let crossover_mhz = $crossover/1e6
let phase_margin_deg = $margin
let pole_mhz = $pole/1e6
let kick_ns = $recovery*1e9
let kick_fine_ns = $fine*1e9
let kick_dip_mv = $dip*1e3
let held_offset_mv = $offset*1e3
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "pole_mhz = $&pole_mhz"
echo "kick_ns = $&kick_ns"
echo "kick_fine_ns = $&kick_fine_ns"
echo "kick_dip_mv = $&kick_dip_mv"
echo "held_offset_mv = $&held_offset_mv"
.endc
.end
