Gemlin charge pump bench
* ---------------------------------------------------------------------------
* pump.sp    Crossed pumps, common-mode loop and preset
* ---------------------------------------------------------------------------

.option method=trap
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

* two single pulses and a 2 ns train in series on each of up and dn; the
* train's 70 ps top and 50 ps edges give 120 ps at mid-swing
vup1 up_1 0    pulse(0 {vdd} 40n  50p 50p 450p  1)
vup2 up_2 up_1 pulse(0 {vdd} 120n 50p 50p 1450p 1)
vupt up_s up_2 pulse(0 {vdd} 200n 50p 50p 70p   2n)
rup  up_s up_in 50
xdru vdd 0 up_in up up_b pump_drive

vdn1 dn_1 0    pulse(0 {vdd} 80n  50p 50p 450p  1)
vdn2 dn_2 dn_1 pulse(0 {vdd} 160n 50p 50p 1450p 1)
vdnt dn_s dn_2 pulse(0 {vdd} 200n 50p 50p 70p   2n)
rdn  dn_s dn_in 50
xdrd vdd 0 dn_in dn dn_b pump_drive

vpre pre_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpre pre_s pre_in 50
xdrp vdd 0 pre_in preset preset_b pump_drive

vstart start_s 0 pwl(0 0 1u 0)
rstart start_s start_in 50
xdrs vdd 0 start_in start start_b pump_drive

* ---------------------------------------------------------------------------
* Crossed pumps, loop capacitors and common-mode loop
* ---------------------------------------------------------------------------

xplus  vdd 0 dn dn_b up up_b nref pref preset hold_p pump_p cp_half
xminus vdd 0 up up_b dn dn_b nref pref preset hold_n pump_n cp_half
vpump_p pump_p vctrl_p 0
vpump_n pump_n vctrl_n 0
xcap_p vctrl_p 0 cap_cmim w=24.44u l=24.44u
xcap_n vctrl_n 0 cap_cmim w=24.44u l=24.44u

xcmfb vdd 0 cmfb_p cmfb_n nref vcm cmfb
xlevel vdd 0 start vcm hold_p hold_n preset_level
vcmfb_p cmfb_p vctrl_p 0
vcmfb_n cmfb_n vctrl_n 0

* compliance probes, both outputs on one swept source
xprobe_src vdd 0 vdd 0   0 vdd nref pref 0 vcm probe_src cp_half
xprobe_snk vdd 0 0   vdd vdd 0 nref pref 0 vcm probe_snk cp_half
vsweep sweep 0 0.35
vprobe_src sweep probe_src 0
vprobe_snk sweep probe_snk 0

* common-mode probe, both inputs on one swept source
xcmfb_probe vdd 0 cm_probe_p cm_probe_n nref vcm cmfb
vcommon common 0 0.35
vcm_probe_p common cm_probe_p 0
vcm_probe_n common cm_probe_n 0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Compliance over 0.2 to 0.5 V
* ---------------------------------------------------------------------------

dc vsweep 0.2 0.5 0.01
let supply = v(vdd)[0]
set vdd = $&supply
let half = supply/2
set half = $&half
let isrc = -i(vprobe_src)
let isnk = i(vprobe_snk)
meas dc src_mid find isrc at=0.35 > /dev/null
meas dc snk_mid find isnk at=0.35 > /dev/null
meas dc src_min min isrc > /dev/null
meas dc snk_min min isnk > /dev/null
let ratio = src_min/src_mid
if snk_min/snk_mid < ratio
  let ratio = snk_min/snk_mid
end
set ratio = $&ratio

* ---------------------------------------------------------------------------
* Run 1: pump current and static charge at Vdiff = 0
* ---------------------------------------------------------------------------

* The current is the charge difference of a 1.5 ns and a 0.5 ns pulse, which
* cancels switching charge. Each window runs 40 ns so that the dump buffer
* and the charge it coupled into the loop capacitors have settled.
tran 2p 250n 0 10p
let vdiff = v(vctrl_p) - v(vctrl_n)
meas tran wu1 trig v(up) val=$half rise=1 targ v(up) val=$half fall=1 > /dev/null
meas tran wu2 trig v(up) val=$half rise=2 targ v(up) val=$half fall=2 > /dev/null
meas tran wd1 trig v(dn) val=$half rise=1 targ v(dn) val=$half fall=1 > /dev/null
meas tran wd2 trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2 > /dev/null
meas tran qpu1 integ i(vpump_p) from=39n  to=79n > /dev/null
meas tran qnu1 integ i(vpump_n) from=39n  to=79n > /dev/null
meas tran qpd1 integ i(vpump_p) from=79n  to=119n > /dev/null
meas tran qnd1 integ i(vpump_n) from=79n  to=119n > /dev/null
meas tran qpu2 integ i(vpump_p) from=119n to=159n > /dev/null
meas tran qnu2 integ i(vpump_n) from=119n to=159n > /dev/null
meas tran qpd2 integ i(vpump_p) from=159n to=199n > /dev/null
meas tran qnd2 integ i(vpump_n) from=159n to=199n > /dev/null
let icp_up = ((qnu2 - qnu1) - (qpu2 - qpu1))/2/(wu2 - wu1)
let icp_dn = ((qpd2 - qpd1) - (qnd2 - qnd1))/2/(wd2 - wd1)
let icp = (icp_up + icp_dn)/2
set icp_up = $&icp_up
set icp_dn = $&icp_dn
set icp = $&icp

* width of the single pulse that moves Vdiff by 0.25 V, from the 1.5 ns step
meas tran vd_before find vdiff at=119n > /dev/null
meas tran vd_after  find vdiff at=159n > /dev/null
let slew = abs(vd_after - vd_before)/wu2
let move = 0.25/slew - 50p
let move_far = 0.3/slew - 50p
set move = $&move
set move_far = $&move_far

meas tran rel0_before find vdiff at=19.9n > /dev/null
meas tran rel0_after  find vdiff at=39.9n > /dev/null
let release0 = rel0_after - rel0_before
set release0 = $&release0

meas tran cmp0 avg i(vcmfb_p) from=30n to=38n > /dev/null
meas tran cmn0 avg i(vcmfb_n) from=30n to=38n > /dev/null
let imbalance0 = abs(cmp0 - cmn0)
set imbalance0 = $&imbalance0

* 15 train cycles, pump and injection charge together
meas tran qsp0 integ i(vpump_p) from=219.5n to=249.5n > /dev/null
meas tran qsn0 integ i(vpump_n) from=219.5n to=249.5n > /dev/null
meas tran qcp0 integ i(vcmfb_p) from=219.5n to=249.5n > /dev/null
meas tran qcn0 integ i(vcmfb_n) from=219.5n to=249.5n > /dev/null
let static0 = ((qsp0 + qcp0) - (qsn0 + qcn0))/15/(2*$icp)
set static0 = $&static0
meas tran vref avg v(vcm) from=230n to=250n > /dev/null
set vref = $&vref
let need = -(qsp0 + qsn0)/2/15/2n
set need = $&need

* ---------------------------------------------------------------------------
* Run 2: Vdiff near +0.25 V
* ---------------------------------------------------------------------------

alter @vup1[pulse] = [ 0 0 30n 50p 50p 1n 1 ]
alter @vup2[pulse] = [ 0 0 30n 50p 50p 1n 1 ]
alter @vupt[pulse] = [ 0 $vdd 100n 50p 50p 70p 2n ]
alter @vdn1[pulse] = [ 0 $vdd 30n 50p 50p $move 1 ]
alter @vdn2[pulse] = [ 0 0 30n 50p 50p 1n 1 ]
alter @vdnt[pulse] = [ 0 $vdd 100n 50p 50p 70p 2n ]
tran 2p 152n 0 10p
meas tran cmp1 avg i(vcmfb_p) from=70n to=90n > /dev/null
meas tran cmn1 avg i(vcmfb_n) from=70n to=90n > /dev/null
meas tran qsp1 integ i(vpump_p) from=119.5n to=149.5n > /dev/null
meas tran qsn1 integ i(vpump_n) from=119.5n to=149.5n > /dev/null
meas tran qcp1 integ i(vcmfb_p) from=119.5n to=149.5n > /dev/null
meas tran qcn1 integ i(vcmfb_n) from=119.5n to=149.5n > /dev/null
let imbalance1 = abs(cmp1 - cmn1)
let static1 = ((qsp1 + qcp1) - (qsn1 + qcn1))/15/(2*$icp)
set imbalance1 = $&imbalance1
set static1 = $&static1

* ---------------------------------------------------------------------------
* Run 3: Vdiff near -0.25 V
* ---------------------------------------------------------------------------

alter @vup1[pulse] = [ 0 $vdd 30n 50p 50p $move 1 ]
alter @vdn1[pulse] = [ 0 0 30n 50p 50p 1n 1 ]
tran 2p 152n 0 10p
meas tran cmp2 avg i(vcmfb_p) from=70n to=90n > /dev/null
meas tran cmn2 avg i(vcmfb_n) from=70n to=90n > /dev/null
meas tran qsp2 integ i(vpump_p) from=119.5n to=149.5n > /dev/null
meas tran qsn2 integ i(vpump_n) from=119.5n to=149.5n > /dev/null
meas tran qcp2 integ i(vcmfb_p) from=119.5n to=149.5n > /dev/null
meas tran qcn2 integ i(vcmfb_n) from=119.5n to=149.5n > /dev/null
let imbalance2 = abs(cmp2 - cmn2)
let static2 = ((qsp2 + qcp2) - (qsn2 + qcn2))/15/(2*$icp)
set imbalance2 = $&imbalance2
set static2 = $&static2

* ---------------------------------------------------------------------------
* Run 4: preset from Vdiff near -0.3 V
* ---------------------------------------------------------------------------

alter @vup1[pulse] = [ 0 $vdd 30n 50p 50p $move_far 1 ]
alter @vupt[pulse] = [ 0 0 100n 50p 50p 70p 2n ]
alter @vdnt[pulse] = [ 0 0 100n 50p 50p 70p 2n ]
alter @vpre[pwl] = [ 0 $vdd 20n $vdd 20.05n 0 80n 0 80.05n $vdd ]
tran 2p 200n 0 10p
let vdiff = v(vctrl_p) - v(vctrl_n)
meas tran t_preset when v(preset)=$half rise=1 > /dev/null
meas tran v_start find vdiff at=t_preset > /dev/null
let v_tau = v_start/exp(1)
set v_tau = $&v_tau
meas tran t_tau when vdiff=$v_tau rise=1 from=80n > /dev/null
let tau = t_tau - t_preset
set tau = $&tau

* ---------------------------------------------------------------------------
* Run 5: preset at vcm, then at the start level, and release
* ---------------------------------------------------------------------------

alter @vup1[pulse] = [ 0 0 30n 50p 50p 1n 1 ]
alter @vpre[pwl] = [ 0 $vdd 120n $vdd 120.05n 0 ]
alter @vstart[pwl] = [ 0 0 60n 0 60.05n $vdd ]
tran 2p 140n 0 10p
let vdiff = v(vctrl_p) - v(vctrl_n)
let mean = (v(vctrl_p) + v(vctrl_n))/2 - v(vcm)
meas tran hold_vdiff find vdiff at=59n > /dev/null
meas tran hold_mean find mean at=59n > /dev/null
meas tran start_vdiff find vdiff at=119n > /dev/null
meas tran start_mean find mean at=119n > /dev/null
meas tran rel1_before find vdiff at=119.9n > /dev/null
meas tran rel1_after  find vdiff at=139.9n > /dev/null
let release1 = rel1_after - rel1_before
set hold_vdiff = $&hold_vdiff
set hold_mean = $&hold_mean
set start_vdiff = $&start_vdiff
set start_mean = $&start_mean
set release1 = $&release1

* ---------------------------------------------------------------------------
* Held mean
* ---------------------------------------------------------------------------

* The common-mode loop settles in about 1 us, too long to simulate with the
* train. The held mean is where the injection at equal inputs supplies the
* pump's common-mode charge per cycle measured in run 1.
dc vcommon 0.2 0.5 1m
let inject = -i(vcm_probe_p)
meas dc held when inject=$need > /dev/null
set held = $&held

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let icp_up_ua = $icp_up*1e6
let icp_dn_ua = $icp_dn*1e6
let icp_mismatch_pct = 200*abs(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
let icp_ratio_min = $ratio
let vcm_mv = $held*1e3
let vcm_ref_mv = $vref*1e3

let cmfb_imbalance_na = $imbalance0
if $imbalance1 > cmfb_imbalance_na
  let cmfb_imbalance_na = $imbalance1
end
if $imbalance2 > cmfb_imbalance_na
  let cmfb_imbalance_na = $imbalance2
end
let cmfb_imbalance_na = cmfb_imbalance_na*1e9

* worst of the three operating points, sign kept (positive: up must be wider)
let static_from_pump_ps = $static0
if abs($static1) > abs(static_from_pump_ps)
  let static_from_pump_ps = $static1
end
if abs($static2) > abs(static_from_pump_ps)
  let static_from_pump_ps = $static2
end
let static_from_pump_ps = static_from_pump_ps*1e12
let preset_tau_ns = $tau*1e9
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

echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_mismatch_pct = $&icp_mismatch_pct"
echo "icp_ratio_min = $&icp_ratio_min"
echo "vcm_mv = $&vcm_mv"
echo "vcm_ref_mv = $&vcm_ref_mv"
echo "cmfb_imbalance_na = $&cmfb_imbalance_na"
echo "static_from_pump_ps = $&static_from_pump_ps"
echo "preset_tau_ns = $&preset_tau_ns"
echo "hold_vdiff_mv = $&hold_vdiff_mv"
echo "hold_mean_mv = $&hold_mean_mv"
echo "start_vdiff_mv = $&start_vdiff_mv"
echo "start_mean_mv = $&start_mean_mv"
echo "release_step_mv = $&release_step_mv"
.endc
.end
