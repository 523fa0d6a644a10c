Gemlin preset bench
* ---------------------------------------------------------------------------
* preset.sp    Held levels and release steps of the crossed pumps
* ---------------------------------------------------------------------------

.option method=trap

* the shunt of the pump bench, for the same operating points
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

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Preset at vcm, then at the start level, and both releases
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
* Figures
* ---------------------------------------------------------------------------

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

echo "hold_vdiff_mv = $&hold_vdiff_mv"
echo "hold_mean_mv = $&hold_mean_mv"
echo "start_vdiff_mv = $&start_vdiff_mv"
echo "start_mean_mv = $&start_mean_mv"
echo "release_step_mv = $&release_step_mv"
.endc
.end
