* gemlin bias bench
* ---------------------------------------------------------------------------
* bias.sp    Square-law bias: Icp against Vdiff
* ---------------------------------------------------------------------------

.param vcm=0.35

* supply and reference
vdd vdd 0 {vdd}
xref vdd 0 vdd nref pref ref_bias

* control voltages around the common mode
vdiff dif 0 0
ecp vctrl_p cm dif 0 0.5
ecn vctrl_n cm dif 0 -0.5
vcm cm 0 {vcm}

* bias under test, in the line it starves
xline vdd 0 nref vctrl_p vctrl_n 0 0 0 0 0 0 n1 n2 n3 n4 vcdl

* starving-device copies as ammeters of Icp
xpn dn xline.vbn 0 0 sg13_lv_nmos w=12u l=1u ng=2
vpn dn 0 0.6
xpp dp xline.vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
vpp dp 0 0.6

.control
set noaskquit

* slope over the central window
dc vdiff -0.25 0.25 0.01
let icp = -i(vpn)
let inv = 1/icp
let slope = deriv(inv)
let rel = abs(slope/mean(slope) - 1)
let slope_error_pct = vecmax(rel)*100
echo "slope_error_pct = $&slope_error_pct"

* reach at the window edges
dc vdiff -0.3 0.3 0.3
let icp = -i(vpn)
let icp_p = i(vpp)
let icp_ua = icp[1]*1e6
let reach_up_pct = (icp[1]/icp[2] - 1)*100
let reach_down_pct = (1 - icp[1]/icp[0])*100
let icp_np_pct = (icp_p[1]/icp[1] - 1)*100
echo "icp_ua = $&icp_ua"
echo "reach_up_pct = $&reach_up_pct"
echo "reach_down_pct = $&reach_down_pct"
echo "icp_np_pct = $&icp_np_pct"

.endc
.end
