* gemlin line bench: detector, pump and common-mode offsets
* ---------------------------------------------------------------------------
* line_offsets.sp    Loop offsets at the line's lock point
* ---------------------------------------------------------------------------

* The models and cells are included by the line bench's driver, which runs
* this deck after the lock deck and sets vd to the Vdiff found there.
.param vd=0 vcm=0.35 skew=0

* Without the line beside them, some mismatch samples start the operating
* point with a singular matrix at the pump's compensation resistor, whose
* inner node carries no DC current. A 1 Tohm shunt on every node avoids it
* and moves the offsets by less than 0.001 ps.
.option rshunt=1e12

* supply and reference bias
vdd vdd 0 {vdd}
xref vdd 0 vdd nref pref ref_bias

* detector inputs, the feedback edge late by skew
* The detector's reset falls before the first edge, because it can rest with
* a pulse held in its operating point.
voff_ref off_ref_s 0 pulse({vdd} 0 1n 30p 30p 970p 2n)
roff_ref off_ref_s off_ref 50
voff_fb off_fb_s 0 pulse({vdd} 0 {1n+skew} 30p 30p 970p 2n)
roff_fb off_fb_s off_fb 50
voff_rst off_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xoff_pd vdd 0 off_ref off_fb off_rst off_up off_up_b off_dn off_dn_b pd_dyn
cw_off_up off_up 0 3f
cw_off_dn off_dn 0 3f
cw_off_upb off_up_b 0 3f
cw_off_dnb off_dn_b 0 3f

* pumps and common-mode loop held at the lock point's Vctrl
xoff_cpp vdd 0 off_dn off_dn_b off_up off_up_b nref pref 0 off_vcm off_vcm off_pump_p cp_half
xoff_cpn vdd 0 off_up off_up_b off_dn off_dn_b nref pref 0 off_vcm off_vcm off_pump_n cp_half
xoff_cm vdd 0 off_cmfb_p off_cmfb_n off_cmfb_p off_cmfb_n nref off_vcm cmfb
xoff_lev vdd 0 0 off_vcm off_hold_p off_hold_n preset_level
voff_pump_p off_pump_p off_p 0
voff_pump_n off_pump_n off_n 0
voff_cmfb_p off_cmfb_p off_p 0
voff_cmfb_n off_cmfb_n off_n 0
voff_p off_p 0 {vcm+vd/2}
voff_n off_n 0 {vcm-vd/2}

.control
set noaskquit

* ---------------------------------------------------------------------------
* Offsets in time
* ---------------------------------------------------------------------------
* The loop settles at the skew (tap4 after the replica) where the detector's
* pulses give a net differential pump current that cancels the common-mode
* loop's imbalance, so each offset in time is its current over the slope of
* that current against skew. The slope comes from a second run with the
* feedback edge 20 ps late. The detector's own part is the skew at which up
* and dn are equally wide, and the pumps' part is the rest of the zero-skew
* current. The common-mode loop sees both nodes at the forced mean, where
* its output mirrors, cascodes and fixed sinks set the imbalance.
tran 2p 24n 0 10p
let off_half = v(vdd)[0]/2
set off_half = "$&off_half"
meas tran off_d0 avg i(voff_pump_p) from=8n to=24n > /dev/null
meas tran off_dn0 avg i(voff_pump_n) from=8n to=24n > /dev/null
meas tran off_c0 avg i(voff_cmfb_p) from=8n to=24n > /dev/null
meas tran off_cn0 avg i(voff_cmfb_n) from=8n to=24n > /dev/null
meas tran off_wu0 trig v(off_up) val=$off_half rise=6 targ v(off_up) val=$off_half fall=6 > /dev/null
meas tran off_wd0 trig v(off_dn) val=$off_half rise=6 targ v(off_dn) val=$off_half fall=6 > /dev/null
let off_pumps0 = off_d0 - off_dn0
let off_cmfb = off_c0 - off_cn0
let off_width0 = off_wu0 - off_wd0
set off_pumps0 = "$&off_pumps0"
set off_cmfb = "$&off_cmfb"
set off_width0 = "$&off_width0"

alterparam skew = 20p
reset
tran 2p 24n 0 10p
meas tran off_d1 avg i(voff_pump_p) from=8n to=24n > /dev/null
meas tran off_dn1 avg i(voff_pump_n) from=8n to=24n > /dev/null
meas tran off_wu1 trig v(off_up) val=$off_half rise=6 targ v(off_up) val=$off_half fall=6 > /dev/null
meas tran off_wd1 trig v(off_dn) val=$off_half rise=6 targ v(off_dn) val=$off_half fall=6 > /dev/null
let off_slope = ((off_d1 - off_dn1) - $off_pumps0)/20p
let off_gain = ((off_wu1 - off_wd1) - $off_width0)/20p
let offset_total_ps = -($off_pumps0 + $off_cmfb)/off_slope*1e12
let offset_cmfb_ps = -$off_cmfb/off_slope*1e12
let offset_pd_ps = -$off_width0/off_gain*1e12
let offset_pump_ps = offset_total_ps - offset_cmfb_ps - offset_pd_ps
echo "offset_pd_ps = $&offset_pd_ps"
echo "offset_pump_ps = $&offset_pump_ps"
echo "offset_cmfb_ps = $&offset_cmfb_ps"
echo "offset_total_ps = $&offset_total_ps"
.endc
.end
