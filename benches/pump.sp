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

* Every point here fails ngspice's first plain Newton solve and then finds
* its operating point by gmin stepping, so the plain attempt is skipped.
.option noopiter

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference, common-mode level and the probed pump halves
* ---------------------------------------------------------------------------

xref vdd 0 vdd nref pref ref_bias
xlevel vdd 0 start vcm hold_p hold_n preset_level
vstart start 0 0

* both outputs on one swept source, each half with its switch on
xprobe_src vdd 0 vdd 0   0 vdd nref pref 0 vcm vcm probe_src cp_half
xprobe_snk vdd 0 0   vdd vdd 0 nref pref 0 vcm vcm probe_snk cp_half
vsweep sweep 0 0.35
vprobe_src sweep probe_src 0
vprobe_snk sweep probe_snk 0

* ---------------------------------------------------------------------------
* Margin probes and the common-mode loop
* ---------------------------------------------------------------------------

* One probe pair has both currents on out and one both in the dump, the two
* states that the dump buffer can hold in DC. The pairs sit at vcm +- v(vd)/2
* while v(held) is 1, and on the loop's control nodes at the start level.
xout_p  vdd 0 vdd 0   vdd 0   nref pref 0 vcm vcm side_p cp_half
xout_n  vdd 0 vdd 0   vdd 0   nref pref 0 vcm vcm side_n cp_half
xdump_p vdd 0 0   vdd 0   vdd nref pref 0 vcm vcm side_p cp_half
xdump_n vdd 0 0   vdd 0   vdd nref pref 0 vcm vcm side_n cp_half
bside_p side_p 0 v=v(held)*(v(vcm)+v(vd)/2) + (1-v(held))*v(vctrl_p)
bside_n side_n 0 v=v(held)*(v(vcm)-v(vd)/2) + (1-v(held))*v(vctrl_n)

* The loop's own pumps idle, as between detector pulses, and hold the start
* level through their preset switches. Equal and opposite currents hold
* Vdiff at v(vd) while v(held) is 1, so the common-mode loop alone sets the
* mean.
xcpp vdd 0 0 vdd 0 vdd nref pref preset hold_p vcm vctrl_p cp_half
xcpn vdd 0 0 vdd 0 vdd nref pref preset hold_n vcm vctrl_n cp_half
xcm vdd 0 vctrl_p vctrl_n vctrl_p vctrl_n nref vcm cmfb
vpreset preset 0 0
vvd vd 0 0
vheld held 0 1
ghp 0 vctrl_p cur={10u*v(held)*(v(vd)-v(vctrl_p)+v(vctrl_n))}
ghn vctrl_n 0 cur={10u*v(held)*(v(vd)-v(vctrl_p)+v(vctrl_n))}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Devices held to the margin
* ---------------------------------------------------------------------------

* Every biased device of cp_half and cmfb. Left out of cp_half are the
* devices that work in triode by design: the out, dump and preset switches
* (M2, M4, M7, M8, M21, M38, M39) and the gates that drive them (M13 to M20,
* M30 to M37, MPI, MNI). cmfb has no switch, and its lists follow its
* schematic. A listed device that is missing gives an ngspice error, which
* voids the run.
set pump_nmos = ( m6 m9 m12 m29 m25 m26 m27 )
set pump_pmos = ( m1 m3 m5 m10 m11 m40 m41 m42 m43 m22 m23 m24 m28 )
set cmfb_nmos = ( m1 m12 m13 m14 m15 m16 m17 m20 m25 m26 )
set cmfb_pmos = ( m2 m5 m6 m7 m8 m9 m10 m11 m18 m19 m21 m22 m23 m24 m29 )
set pumps = ( xout_p xout_n xdump_p xdump_n xcpp xcpn )

* ---------------------------------------------------------------------------
* Compliance over 0.2 to 0.5 V, Vdiff over +-0.30 V and the start level
* ---------------------------------------------------------------------------

* Saturation margin is |Vds| - vdss. The rows' source, cascode and sink
* each have their switch on, so the switch drop is inside the margin. Each
* point is its own operating point, because a swept solution loses the
* reference at ss -40 C. Vdiff is 2 (out - 0.35 V) at each point, and the
* last point is the start level, where preset holds both sides and the
* common-mode loop drives against it.
save all
save @n.xprobe_src.xm1.nsg13_lv_pmos[vds] @n.xprobe_src.xm1.nsg13_lv_pmos[vdss]
save @n.xprobe_src.xm3.nsg13_lv_pmos[vds] @n.xprobe_src.xm3.nsg13_lv_pmos[vdss]
save @n.xprobe_snk.xm6.nsg13_lv_nmos[vds] @n.xprobe_snk.xm6.nsg13_lv_nmos[vdss]
set margin = 1
set src_min = 1
set snk_min = 1
set margin_all = 1
set margin_all_at = none
set index = 0
foreach out 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 start
  let index = $index + 1
  set index = $&index
  if $index < 14
    alter vsweep = $out
    let vdiff = 2*($out - 0.35)
    alter vvd = $&vdiff
    set case = "Vdiff $&vdiff V"
  else
    alter vheld = 0
    alter vpreset = $vdd
    alter vstart = $vdd
    set case = "the start level"
  end
  op

  if $index < 14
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

  foreach pump $pumps
    foreach device $pump_nmos
      unlet margin_device
      let margin_device = @n.{$pump}.x{$device}.nsg13_lv_nmos[vds] - @n.{$pump}.x{$device}.nsg13_lv_nmos[vdss]
      if margin_device < $margin_all
        set margin_all = $&margin_device
        set margin_all_at = "{$pump}.{$device} at $case"
      end
    end
    foreach device $pump_pmos
      unlet margin_device
      let margin_device = abs(@n.{$pump}.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$pump}.x{$device}.nsg13_lv_pmos[vdss])
      if margin_device < $margin_all
        set margin_all = $&margin_device
        set margin_all_at = "{$pump}.{$device} at $case"
      end
    end
  end
  foreach device $cmfb_nmos
    unlet margin_device
    let margin_device = @n.xcm.x{$device}.nsg13_lv_nmos[vds] - @n.xcm.x{$device}.nsg13_lv_nmos[vdss]
    if margin_device < $margin_all
      set margin_all = $&margin_device
      set margin_all_at = "xcm.{$device} at $case"
    end
  end
  foreach device $cmfb_pmos
    unlet margin_device
    let margin_device = abs(@n.xcm.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xcm.x{$device}.nsg13_lv_pmos[vdss])
    if margin_device < $margin_all
      set margin_all = $&margin_device
      set margin_all_at = "xcm.{$device} at $case"
    end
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
let margin_all_mv = $margin_all*1e3
echo "pump_source_ua = $&pump_source_ua"
echo "pump_sink_ua = $&pump_sink_ua"
echo "icp_ratio_min = $&icp_ratio_min"
echo "pump_margin_mv = $&pump_margin_mv"
echo "vcm_mv = $&vcm_mv"
echo "margin_all_mv = $&margin_all_mv"
echo "margin_all_mv is set by $margin_all_at"
.endc
.end
