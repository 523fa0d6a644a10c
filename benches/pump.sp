Gemlin charge pump bench
* ---------------------------------------------------------------------------
* pump.sp    Pump currents and compliance at the operating points
* ---------------------------------------------------------------------------

* At ss -40 C, 1.14 V, gmin and source stepping fail on this deck and
* ngspice falls back on its transient operating point, which can stop with
* too small a time step at xref.top. A 1 Tohm shunt on every node lets
* dynamic gmin stepping find the point. It only aids the solver, because
* ref_bias starts there from its off state and settles where it does alone.
.option rshunt=1e12

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference, common-mode level and the probed pump halves
* ---------------------------------------------------------------------------

xref vdd 0 vdd nref pref ref_bias
xlevel vdd 0 0 vcm hold_p hold_n preset_level

* both outputs on one swept source, each half with its switch on
xprobe_src vdd 0 vdd 0   0 vdd nref pref 0 vcm vcm probe_src cp_half
xprobe_snk vdd 0 0   vdd vdd 0 nref pref 0 vcm vcm probe_snk cp_half
vsweep sweep 0 0.35
vprobe_src sweep probe_src 0
vprobe_snk sweep probe_snk 0

.control
set num_threads=1
* ---------------------------------------------------------------------------
* Compliance over 0.2 to 0.5 V
* ---------------------------------------------------------------------------

* Saturation margin is |Vds| - vdss of the source, its cascode and the sink,
* each with its switch on, so the switch drop is inside the margin. Each
* point is its own operating point, because a swept solution loses the
* reference at ss -40 C.
save all
save @n.xprobe_src.xm1.nsg13_lv_pmos[vds] @n.xprobe_src.xm1.nsg13_lv_pmos[vdss]
save @n.xprobe_src.xm3.nsg13_lv_pmos[vds] @n.xprobe_src.xm3.nsg13_lv_pmos[vdss]
save @n.xprobe_snk.xm6.nsg13_lv_nmos[vds] @n.xprobe_snk.xm6.nsg13_lv_nmos[vdss]
set margin = 1
set src_min = 1
set snk_min = 1
foreach out 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5
  alter vsweep = $out
  op
  let isrc = -i(vprobe_src)
  let isnk = i(vprobe_snk)
  if isrc < $src_min
    set src_min = $&isrc
  end
  if isnk < $snk_min
    set snk_min = $&isnk
  end
  if $out = 0.35
    set src_mid = $&isrc
    set snk_mid = $&isnk
    let supply = v(vdd)
    set vdd = $&supply
    let vcm_level = v(vcm)
    set vcm_level = $&vcm_level
  end
  let margin_src = abs(@n.xprobe_src.xm1.nsg13_lv_pmos[vds]) - abs(@n.xprobe_src.xm1.nsg13_lv_pmos[vdss])
  let margin_cas = abs(@n.xprobe_src.xm3.nsg13_lv_pmos[vds]) - abs(@n.xprobe_src.xm3.nsg13_lv_pmos[vdss])
  let margin_snk = @n.xprobe_snk.xm6.nsg13_lv_nmos[vds] - @n.xprobe_snk.xm6.nsg13_lv_nmos[vdss]
  if margin_src < $margin
    set margin = $&margin_src
  end
  if margin_cas < $margin
    set margin = $&margin_cas
  end
  if margin_snk < $margin
    set margin = $&margin_snk
  end
end
let ratio = $src_min/$src_mid
if $snk_min/$snk_mid < ratio
  let ratio = $snk_min/$snk_mid
end
set ratio = $&ratio

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let pump_source_ua = $src_mid*1e6
let pump_sink_ua = $snk_mid*1e6
let icp_ratio_min = $ratio
let pump_margin_mv = $margin*1e3
let vcm_mv = $vcm_level*1e3
echo "pump_source_ua = $&pump_source_ua"
echo "pump_sink_ua = $&pump_sink_ua"
echo "icp_ratio_min = $&icp_ratio_min"
echo "pump_margin_mv = $&pump_margin_mv"
echo "vcm_mv = $&vcm_mv"
.endc
.end
