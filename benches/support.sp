Gemlin support cells: reference, window comparators, reference detector
* ----------------------------------------------------------------
* support.sp    Reference, window and reference-detector testbench
* ----------------------------------------------------------------

* Damped trapezoidal integration. Plain trap leaves the probe currents
* ringing by 6% once the step grows to 1 ns.
.option method=trap xmu=0.45

* ----------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------

vdd       vdd       0  {vdd}
ven       en        0  pulse(0 {vdd} 20n 100p 100p 1 2)
vramp     vdd_ramp  0  pwl(0 0 1u {vdd})

* ----------------------------------------------------------------
* Reference and probe mirrors
* ----------------------------------------------------------------

xref      vdd 0 en nref pref ref_bias
xprobe_n  probe_n nref 0   0    sg13_lv_nmos w=2u l=2u
vprobe_n  probe_n 0    0.6
xprobe_p  probe_p pref vdd vdd  sg13_lv_pmos w=8u l=2u
vprobe_p  probe_p 0    0.6

* en tied to a supply that ramps over 1 us
xref_ramp vdd_ramp 0 vdd_ramp nref_ramp pref_ramp ref_bias
xprobe_r  probe_r nref_ramp 0 0 sg13_lv_nmos w=2u l=2u
vprobe_r  probe_r 0    0.6

* ----------------------------------------------------------------
* Window comparators
* ----------------------------------------------------------------

* Vdiff crosses each threshold at 5 uV/ns, slow against the comparator lag
.param vcm=0.35
vctrl_p   vctrl_p 0 pwl(0 {vcm} 0.6u {vcm} 1.2u {vcm+0.12} 13.2u {vcm+0.15} 14.4u {vcm-0.12} 26.4u {vcm-0.15})
vctrl_n   vctrl_n 0 pwl(0 {vcm} 0.6u {vcm} 1.2u {vcm-0.12} 13.2u {vcm-0.15} 14.4u {vcm+0.12} 26.4u {vcm+0.15})
xwin      vdd 0 vctrl_p vctrl_n nref win_hi win_lo ctrl_window

* synchroniser inputs
xhi_p     hi_b win_hi vdd vdd  sg13_lv_pmos w=1u   l=0.13u
xhi_n     hi_b win_hi 0   0    sg13_lv_nmos w=0.5u l=0.13u
xlo_p     lo_b win_lo vdd vdd  sg13_lv_pmos w=1u   l=0.13u
xlo_n     lo_b win_lo 0   0    sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------
* Reference detector
* ----------------------------------------------------------------

* 80 cycles at 400 MHz from 200 ns, then the reference stops
.param period=2.5n
vclk      clk_src 0 pulse(0 {vdd} 200n 50p 50p {period/2-50p} {period} 80)
rclk      clk_src clk_pad 50

* receiver
xrx1_p    rx1 clk_pad vdd vdd  sg13_lv_pmos w=2u l=0.13u
xrx1_n    rx1 clk_pad 0   0    sg13_lv_nmos w=1u l=0.13u
xrx2_p    ref rx1     vdd vdd  sg13_lv_pmos w=2u l=0.13u
xrx2_n    ref rx1     0   0    sg13_lv_nmos w=1u l=0.13u

xdet      vdd 0 ref ref_ok ref_detect

* controller reset input
xok_p     ok_b ref_ok vdd vdd  sg13_lv_pmos w=1u   l=0.13u
xok_n     ok_b ref_ok 0   0    sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------

.control
tran 1n 26.4u

let half   = v(vdd)[0]/2
let i_n    = -i(vprobe_n)*1e6
let i_p    = i(vprobe_p)*1e6
let i_ramp = -i(vprobe_r)*1e6

* reference current and start-up
meas tran ref_in  find i_n at=1u > /dev/null
meas tran ref_ip  find i_p at=1u > /dev/null
meas tran t_en    when v(en)=$&half rise=1 > /dev/null
let settle = abs(i_n/ref_in - 1)
meas tran t_ref   when settle=0.02 cross=last to=1u > /dev/null
meas tran ramp_in find i_ramp at=2.5u > /dev/null
let ref_current_ua      = ref_in
let ref_current_pmos_ua = ref_ip
let ref_startup_ns      = (t_ref - t_en)*1e9
let ref_ramp_ok         = abs(ramp_in/ref_in - 1) lt 0.02

* window thresholds, each approached from inside the window
let vdiff = v(vctrl_p) - v(vctrl_n)
meas tran t_hi  when v(win_hi)=$&half rise=1 from=1.2u > /dev/null
meas tran t_lo  when v(win_lo)=$&half rise=1 from=14.4u > /dev/null
meas tran vd_hi find vdiff at=t_hi > /dev/null
meas tran vd_lo find vdiff at=t_lo > /dev/null
let win_hi_mv = vd_hi*1000
let win_lo_mv = vd_lo*1000

* detector
meas tran t_last when v(ref)=$&half rise=last > /dev/null
meas tran t_drop when v(ref_ok)=$&half fall=last > /dev/null
meas tran ok_min min v(ref_ok) from=210n to=$&t_last > /dev/null
let ref_ok_timeout_ns = (t_drop - t_last)*1e9
let ref_ok_running    = ok_min gt 0.9*v(vdd)[0]

echo "ref_current_ua      = $&ref_current_ua"
echo "ref_current_pmos_ua = $&ref_current_pmos_ua"
echo "ref_startup_ns      = $&ref_startup_ns"
echo "ref_ramp_ok         = $&ref_ramp_ok"
echo "win_hi_mv           = $&win_hi_mv"
echo "win_lo_mv           = $&win_lo_mv"
echo "ref_ok_timeout_ns   = $&ref_ok_timeout_ns"
echo "ref_ok_running      = $&ref_ok_running"
.endc

.end
