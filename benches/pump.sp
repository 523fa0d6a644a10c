Gemlin charge pump bench
* ---------------------------------------------------------------------------
* pump.sp    Pump compliance, common-mode loop and start level
* ---------------------------------------------------------------------------

.option method=trap

* At ss -40 C, 1.14 V, gmin and source stepping fail on this deck and
* ngspice falls back on its transient operating point, which can stop with
* too small a time step at xref.top. A 1 Tohm shunt on every node lets
* dynamic gmin stepping find the point. It only aids the solver, because
* ref_bias starts there from its off state and settles where it does alone.
.option rshunt=1e12

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference and stimulus
* ---------------------------------------------------------------------------

xref vdd 0 vdd nref pref ref_bias

.subckt pump_drive vdd vss in out out_b
xp1 out_b in    vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 out_b in    vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out   out_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out   out_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends

* up and dn stay low here
vup up_s 0 0
rup up_s up_in 50
xdru vdd 0 up_in up up_b pump_drive

vdn dn_s 0 0
rdn dn_s dn_in 50
xdrd vdd 0 dn_in dn dn_b pump_drive

* preset released from vcm at 40 ns, set again at 60 ns, start raised at
* 70 ns and preset released from the start level at 120 ns
vpre pre_s 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 120n {vdd} 120.05n 0)
rpre pre_s pre_in 50
xdrp vdd 0 pre_in preset preset_b pump_drive

vstart start_s 0 pwl(0 0 70n 0 70.05n {vdd})
rstart start_s start_in 50
xdrs vdd 0 start_in start start_b pump_drive

* ---------------------------------------------------------------------------
* Crossed pumps, loop capacitors and common-mode loop
* ---------------------------------------------------------------------------

xplus  vdd 0 dn dn_b up up_b nref pref preset hold_p vcm pump_p cp_half
xminus vdd 0 up up_b dn dn_b nref pref preset hold_n vcm pump_n cp_half
vpump_p pump_p vctrl_p 0
vpump_n pump_n vctrl_n 0
xcap_p vctrl_p 0 cap_cmim w=24.44u l=24.44u
xcap_n vctrl_n 0 cap_cmim w=24.44u l=24.44u

xcmfb vdd 0 cmfb_p cmfb_n cmfb_p cmfb_n nref vcm cmfb
xlevel vdd 0 start vcm hold_p hold_n preset_level
vcmfb_p cmfb_p vctrl_p 0
vcmfb_n cmfb_n vctrl_n 0

* compliance probes, both outputs on one swept source
xprobe_src vdd 0 vdd 0   0 vdd nref pref 0 vcm vcm probe_src cp_half
xprobe_snk vdd 0 0   vdd vdd 0 nref pref 0 vcm vcm probe_snk cp_half
vsweep sweep 0 0.35
vprobe_src sweep probe_src 0
vprobe_snk sweep probe_snk 0

* common-mode probe, each input half of Vdiff from one swept source
xcmfb_probe vdd 0 cm_probe_p cm_probe_n cm_probe_p cm_probe_n nref vcm cmfb
vcommon common 0 0.35
vhalf_p common cm_probe_p 0
vhalf_n common cm_probe_n 0

* ---------------------------------------------------------------------------
* Detector-driven pumps, outputs held for the load measurement
* ---------------------------------------------------------------------------

* Both inputs come through a receiving inverter and a loaded tap buffer, as
* the replica and tap4 reach pd_dyn in the core, with coincident edges. The
* edges stay flat until run 2, so that run 1 stays short, and the reset
* falls before the first edge of every run.
vref ref_src 0 pulse({vdd} {vdd} 1n 50p 50p 950p 2n)
rref ref_src ref_g 50
xref_p ref_in ref_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xref_n ref_in ref_g 0   0   sg13_lv_nmos w=2u l=0.13u
xbuf_r vdd 0 ref_in ref_pd tap_buf
xload_r vdd 0 ref_pd vin hold_r sample_load
xdum_r vdd 0 0 ref_pd tap_dummy

vfb fb_src 0 pulse({vdd} {vdd} 1n 50p 50p 950p 2n)
rfb fb_src fb_g 50
xfb_p fb_in fb_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xfb_n fb_in fb_g 0   0   sg13_lv_nmos w=2u l=0.13u
xbuf_f vdd 0 fb_in fb_pd tap_buf
xload_f vdd 0 fb_pd vin hold_f sample_load
xdum_f vdd 0 0 fb_pd tap_dummy
vvin vin 0 0.6

vpd_rst pd_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xpd vdd 0 ref_pd fb_pd pd_rst pd_up pd_up_b pd_dn pd_dn_b pd_dyn
xdet_p vdd 0 pd_dn pd_dn_b pd_up pd_up_b nref pref 0 vcm vcm det_p cp_half
xdet_n vdd 0 pd_up pd_up_b pd_dn pd_dn_b nref pref 0 vcm vcm det_n cp_half
vdet_p det_p 0 0.35
vdet_n det_n 0 0.35
cw_up pd_up 0 3f
cw_dn pd_dn 0 3f
cw_upb pd_up_b 0 3f
cw_dnb pd_dn_b 0 3f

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
let half = $vdd/2
set half = $&half

* ---------------------------------------------------------------------------
* Run 1: preset at vcm, then at the start level, and both releases
* ---------------------------------------------------------------------------

tran 2p 140n 0 10p
let vdiff = v(vctrl_p) - v(vctrl_n)
let mean = (v(vctrl_p) + v(vctrl_n))/2 - v(vcm)
meas tran hold_vdiff find vdiff at=39n > /dev/null
meas tran hold_mean find mean at=39n > /dev/null
meas tran rel0_before find vdiff at=39.9n > /dev/null
meas tran rel0_after  find vdiff at=59.9n > /dev/null
meas tran start_vdiff find vdiff at=119n > /dev/null
meas tran start_mean find mean at=119n > /dev/null
meas tran rel1_before find vdiff at=119.9n > /dev/null
meas tran rel1_after  find vdiff at=139.9n > /dev/null
let release0 = rel0_after - rel0_before
let release1 = rel1_after - rel1_before
set hold_vdiff = $&hold_vdiff
set hold_mean = $&hold_mean
set start_vdiff = $&start_vdiff
set start_mean = $&start_mean
set release0 = $&release0
set release1 = $&release1

* ---------------------------------------------------------------------------
* Run 2: common-mode load of detector-driven pumps
* ---------------------------------------------------------------------------

* The detector sees coincident edges, so both pumps run for its minimum
* pulse every cycle. Their outputs are held at vcm +- Vdiff/2, and the mean
* current over 8 cycles is the load that the common-mode loop must carry.
set vd_1 = 0
set vd_2 = 0.25
set vd_3 = -0.25
set vd_4 = 0.3
set vd_5 = -0.3
alter @vref[pulse] = [ $vdd 0 1n 50p 50p 950p 2n ]
alter @vfb[pulse] = [ $vdd 0 1n 50p 50p 950p 2n ]
set loads = ( )
foreach vd $vd_1 $vd_2 $vd_3 $vd_4 $vd_5
  let side_p = $vcm_level + $vd/2
  let side_n = $vcm_level - $vd/2
  alter vdet_p = $&side_p
  alter vdet_n = $&side_n
  tran 2p 24n 0 10p
  meas tran load_p avg i(vdet_p) from=8n to=24n > /dev/null
  meas tran load_n avg i(vdet_n) from=8n to=24n > /dev/null
  let load = -(load_p + load_n)/2
  set loads = ( $loads $&load )
end

* ---------------------------------------------------------------------------
* Held mean and injection imbalance
* ---------------------------------------------------------------------------

* The common-mode loop settles over microseconds, too long to simulate with
* the detector running. The held mean is where the probe's injection, at
* the same Vdiff, supplies the load of run 2. A positive load is current the
* pumps take from the loop capacitors. The injection falls as the mean
* rises, and 14 halvings of +-0.1 V about vcm find the mean within 15 uV.
set cm_error = 0
set imbalance = 0
set index = 0
foreach vd $vd_1 $vd_2 $vd_3 $vd_4 $vd_5
  let index = $index + 1
  set index = $&index
  set need = $loads[$index]
  let shift_p = -$vd/2
  let shift_n = $vd/2
  alter vhalf_p = $&shift_p
  alter vhalf_n = $&shift_n
  let low_cm = $vcm_level - 0.1
  let high_cm = $vcm_level + 0.1
  set low_cm = $&low_cm
  set high_cm = $&high_cm
  repeat 14
    let middle = ($low_cm + $high_cm)/2
    set middle = $&middle
    alter vcommon = $middle
    op
    let inject = -(i(vhalf_p) + i(vhalf_n))/2
    if inject > $need
      set low_cm = $middle
    else
      set high_cm = $middle
    end
    let split = -(i(vhalf_p) - i(vhalf_n))
    set split = $&split
  end
  let error = abs(($low_cm + $high_cm)/2 - $vcm_level)
  if error > $cm_error
    set cm_error = $&error
  end
  let split = abs($split)
  if split > $imbalance
    set imbalance = $&split
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let pump_source_ua = $src_mid*1e6
let pump_sink_ua = $snk_mid*1e6
let icp_ratio_min = $ratio
let pump_margin_mv = $margin*1e3
let vcm_mv = $vcm_level*1e3
let cm_load_na = $loads[1]*1e9
let cm_error_mv = $cm_error*1e3
let cmfb_imbalance_na = $imbalance*1e9
let hold_vdiff_mv = $hold_vdiff*1e3
let hold_mean_mv = $hold_mean*1e3
let start_vdiff_mv = $start_vdiff*1e3
let start_mean_mv = $start_mean*1e3

* larger Vdiff step of the two releases, sign kept
let release_step_mv = $release0
if abs($release1) > abs(release_step_mv)
  let release_step_mv = $release1
end
let release_step_mv = release_step_mv*1e3

echo "pump_source_ua = $&pump_source_ua"
echo "pump_sink_ua = $&pump_sink_ua"
echo "icp_ratio_min = $&icp_ratio_min"
echo "pump_margin_mv = $&pump_margin_mv"
echo "vcm_mv = $&vcm_mv"
echo "cm_load_na = $&cm_load_na"
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_imbalance_na = $&cmfb_imbalance_na"
echo "hold_vdiff_mv = $&hold_vdiff_mv"
echo "hold_mean_mv = $&hold_mean_mv"
echo "start_vdiff_mv = $&start_vdiff_mv"
echo "start_mean_mv = $&start_mean_mv"
echo "release_step_mv = $&release_step_mv"
.endc
.end
