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

* bias under test, loaded by five stages as in the line
xbias vdd 0 vctrl_p vctrl_n nref vbp vbn vcdl_bias
xs1 vdd 0 0 o1 vbp vbn a1 b1 vcdl_stage
xs2 vdd 0 0 o2 vbp vbn a2 b2 vcdl_stage
xs3 vdd 0 0 o3 vbp vbn a3 b3 vcdl_stage
xs4 vdd 0 0 o4 vbp vbn a4 b4 vcdl_stage
xs5 vdd 0 0 o5 vbp vbn a5 b5 vcdl_stage
cwbp vbp 0 20f
cwbn vbn 0 20f

* starving-device copies as ammeters of Icp
xpn dn vbn 0 0 sg13_lv_nmos w=12u l=1u ng=2
vpn dn 0 0.6
xpp dp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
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

* saturation margin of the tails and the pair, out to a start level of -0.4 V
save @n.xbias.xmt1.nsg13_lv_pmos[vds] @n.xbias.xmt1.nsg13_lv_pmos[vdss]
save @n.xbias.xmt2.nsg13_lv_pmos[vds] @n.xbias.xmt2.nsg13_lv_pmos[vdss]
save @n.xbias.xmd1.nsg13_lv_pmos[vds] @n.xbias.xmd1.nsg13_lv_pmos[vdss]
save @n.xbias.xmd2.nsg13_lv_pmos[vds] @n.xbias.xmd2.nsg13_lv_pmos[vdss]
dc vdiff -0.4 0.4 0.01
let tail1 = @n.xbias.xmt1.nsg13_lv_pmos[vds] - @n.xbias.xmt1.nsg13_lv_pmos[vdss]
let tail2 = @n.xbias.xmt2.nsg13_lv_pmos[vds] - @n.xbias.xmt2.nsg13_lv_pmos[vdss]
let pair1 = @n.xbias.xmd1.nsg13_lv_pmos[vds] - @n.xbias.xmd1.nsg13_lv_pmos[vdss]
let pair2 = @n.xbias.xmd2.nsg13_lv_pmos[vds] - @n.xbias.xmd2.nsg13_lv_pmos[vdss]
let tail_margin_mv = min(vecmin(tail1), vecmin(tail2)) * 1000
let pair_margin_mv = min(vecmin(pair1), vecmin(pair2)) * 1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
.endc
.end
