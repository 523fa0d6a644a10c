Gemlin pump pulse bench
* ---------------------------------------------------------------------------
* pump_pulse.sp    Pump current, static charge and preset time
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

* up and dn with their complements aligned, as the detector gives them: a
* one-inverter skew between the two moves the pumps' charge by tens of
* percent at 120 ps
.subckt pulse_drive vdd vss in in_b out out_b
xp1 mid   in    vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 mid   in    vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out   mid   vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out   mid   vss vss sg13_lv_nmos w=1u l=0.13u
xp3 mid_b in_b  vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3 mid_b in_b  vss vss sg13_lv_nmos w=1u l=0.13u
xp4 out_b mid_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 out_b mid_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends

* two single pulses and a 2 ns train in series on each of up and dn; the
* train's 70 ps top and 50 ps edges give 120 ps at mid-swing
vup1 up_1 0    pulse(0 {vdd} 40n  50p 50p 450p  1)
vup2 up_2 up_1 pulse(0 {vdd} 120n 50p 50p 1450p 1)
vupt up_s up_2 pulse(0 {vdd} 200n 50p 50p 70p   2n)
bupb upb_s 0 v=vdd - v(up_s)
rup  up_s up_in 50
rupb upb_s upb_in 50
xdru vdd 0 up_in upb_in up up_b pulse_drive

vdn1 dn_1 0    pulse(0 {vdd} 80n  50p 50p 450p  1)
vdn2 dn_2 dn_1 pulse(0 {vdd} 160n 50p 50p 1450p 1)
vdnt dn_s dn_2 pulse(0 {vdd} 200n 50p 50p 70p   2n)
bdnb dnb_s 0 v=vdd - v(dn_s)
rdn  dn_s dn_in 50
rdnb dnb_s dnb_in 50
xdrd vdd 0 dn_in dnb_in dn dn_b pulse_drive

vpre pre_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpre pre_s pre_in 50
xdrp vdd 0 pre_in preset preset_b pump_drive

vstart start_s 0 pwl(0 0 1u 0)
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

xcmfb vdd 0 cmfb_p cmfb_n nref vcm preset cmfb
xlevel vdd 0 start vcm hold_p hold_n preset_level
vcmfb_p cmfb_p vctrl_p 0
vcmfb_n cmfb_n vctrl_n 0

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Run 1: pump current and static charge at Vdiff = 0
* ---------------------------------------------------------------------------

* The current is the charge difference of a 1.5 ns and a 0.5 ns pulse, which
* cancels switching charge. Each window runs 40 ns so that the dump buffer
* and the charge it coupled into the loop capacitors have settled.
tran 2p 250n 0 10p
let supply = v(vdd)[0]
set vdd = $&supply
let half = supply/2
set half = $&half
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

* 15 train cycles, pump and injection charge together
meas tran qsp0 integ i(vpump_p) from=219.5n to=249.5n > /dev/null
meas tran qsn0 integ i(vpump_n) from=219.5n to=249.5n > /dev/null
meas tran qcp0 integ i(vcmfb_p) from=219.5n to=249.5n > /dev/null
meas tran qcn0 integ i(vcmfb_n) from=219.5n to=249.5n > /dev/null
let static0 = ((qsp0 + qcp0) - (qsn0 + qcn0))/15/(2*$icp)
set static0 = $&static0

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
meas tran qsp1 integ i(vpump_p) from=119.5n to=149.5n > /dev/null
meas tran qsn1 integ i(vpump_n) from=119.5n to=149.5n > /dev/null
meas tran qcp1 integ i(vcmfb_p) from=119.5n to=149.5n > /dev/null
meas tran qcn1 integ i(vcmfb_n) from=119.5n to=149.5n > /dev/null
let static1 = ((qsp1 + qcp1) - (qsn1 + qcn1))/15/(2*$icp)
set static1 = $&static1

* ---------------------------------------------------------------------------
* Run 3: Vdiff near -0.25 V
* ---------------------------------------------------------------------------

alter @vup1[pulse] = [ 0 $vdd 30n 50p 50p $move 1 ]
alter @vdn1[pulse] = [ 0 0 30n 50p 50p 1n 1 ]
tran 2p 152n 0 10p
meas tran qsp2 integ i(vpump_p) from=119.5n to=149.5n > /dev/null
meas tran qsn2 integ i(vpump_n) from=119.5n to=149.5n > /dev/null
meas tran qcp2 integ i(vcmfb_p) from=119.5n to=149.5n > /dev/null
meas tran qcn2 integ i(vcmfb_n) from=119.5n to=149.5n > /dev/null
let static2 = ((qsp2 + qcp2) - (qsn2 + qcn2))/15/(2*$icp)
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
* Figures
* ---------------------------------------------------------------------------

let icp_up_ua = $icp_up*1e6
let icp_dn_ua = $icp_dn*1e6
let icp_mismatch_pct = 200*abs(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)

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

echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_mismatch_pct = $&icp_mismatch_pct"
echo "static_from_pump_ps = $&static_from_pump_ps"
echo "preset_tau_ns = $&preset_tau_ns"
.endc
.end
