* gemlin line bench: lock point and offsets
* ---------------------------------------------------------------------------
* line_lock.sp    Delay line at lock: spacing, duty, offsets
* ---------------------------------------------------------------------------

* The models, the cells and the line itself are included by the line bench's
* driver (gemlin.line_bench), which runs this deck beside the sweep decks.
.param code=0 vd=0 period=16n vcm=0.35

* supply, reference and control
vdd vdd 0 {vdd}
xref vdd 0 vdd nref pref ref_bias
vcp vctrl_p 0 {vcm+vd/2}
vcn vctrl_n 0 {vcm-vd/2}

* band code as five levels
vb4 b4 0 {vdd*floor(code/16)}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

* reference through 50 ohm into the receiver
vclk src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rs src ref 50
xin vdd 0 ref n0 aux in_buf
xline vdd 0 nref vctrl_p vctrl_n b4 b3 b2 b1 b0 n0 n1 n2 n3 n4 vcdl

* taps and the replica, each loaded as in the loop
xtr vdd 0 n0 rref tap_buf
xt1 vdd 0 n1 tap1 tap_buf
xt2 vdd 0 n2 tap2 tap_buf
xt3 vdd 0 n3 tap3 tap_buf
xt4 vdd 0 n4 tap4 tap_buf
xsr vdd 0 rref vin hold_r sample_load
xs1 vdd 0 tap1 vin hold_1 sample_load
xs2 vdd 0 tap2 vin hold_2 sample_load
xs3 vdd 0 tap3 vin hold_3 sample_load
xs4 vdd 0 tap4 vin hold_4 sample_load
xdr vdd 0 rref rref tap_dummy
xd1 vdd 0 tap1 tap1 tap_dummy
xd2 vdd 0 tap2 tap2 tap_dummy
xd3 vdd 0 tap3 tap3 tap_dummy
xd4 vdd 0 tap4 tap4 tap_dummy
vvin vin 0 0.6

* matched pair that tells a mismatch sample from nominal devices
vma ma 0 0.6
vmb mb 0 0.6
xma ma vin 0 0 sg13_lv_nmos w=1u l=0.13u
xmb mb vin 0 0 sg13_lv_nmos w=1u l=0.13u

* ---------------------------------------------------------------------------
* Detector, pump and common-mode offsets
* ---------------------------------------------------------------------------
* The edges stay flat, and both pump outputs sit at vcm, until the offsets
* section of the control block runs. The detector's reset falls before the
* first edge, because it can rest with a pulse held in its operating point.
voff_ref off_ref_s 0 pulse({vdd} {vdd} 1n 30p 30p 970p 2n)
roff_ref off_ref_s off_ref 50
voff_fb off_fb_s 0 pulse({vdd} {vdd} 1n 30p 30p 970p 2n)
roff_fb off_fb_s off_fb 50
voff_rst off_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xoff_pd vdd 0 off_ref off_fb off_rst off_up off_up_b off_dn off_dn_b pd_dyn
xoff_cpp vdd 0 off_dn off_dn_b off_up off_up_b nref pref 0 off_vcm off_vcm off_pump_p cp_half
xoff_cpn vdd 0 off_up off_up_b off_dn off_dn_b nref pref 0 off_vcm off_vcm off_pump_n cp_half
xoff_cm vdd 0 off_cmfb_p off_cmfb_n nref off_vcm vdd cmfb
xoff_lev vdd 0 0 off_vcm off_hold_p off_hold_n preset_level
voff_pump_p off_pump_p off_p 0
voff_pump_n off_pump_n off_n 0
voff_cmfb_p off_cmfb_p off_p 0
voff_cmfb_n off_cmfb_n off_n 0
voff_p off_p 0 {vcm}
voff_n off_n 0 {vcm}
cw_off_up off_up 0 3f
cw_off_dn off_dn 0 3f
cw_off_upb off_up_b 0 3f
cw_off_dnb off_dn_b 0 3f

.control
set noaskquit

* ---------------------------------------------------------------------------
* Mismatch sample or nominal devices
* ---------------------------------------------------------------------------
op
let mismatch = abs(i(vma) - i(vmb)) / abs(i(vma)) gt 1e-9
set mismatch = "$&mismatch"
echo "mismatch_sample = $mismatch"

* ---------------------------------------------------------------------------
* Band for 500 MHz, searched as the controller does at Vdiff = 0
* ---------------------------------------------------------------------------
* State is kept in shell variables, because every run starts a new plot and
* vectors of the old one are out of reach.
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code = $trial
  alterparam vd = 0
  alterparam period = 16n
  reset
  tran 20p 30n
  meas tran t_ref when v(rref)={vdd/2} fall=2 > /dev/null
  meas tran t_tap when v(tap4)={vdd/2} fall=2 > /dev/null
  if (t_tap - t_ref) le 2e-9
    set code = $trial
  end
end
echo "lock_band = $code"
alterparam code = $code

* ---------------------------------------------------------------------------
* Vdiff that holds the line at one period, 500 MHz edges
* ---------------------------------------------------------------------------
* Each reference edge is paired with the first tap4 edge half a period after
* it, as the detector pairs them once released.
alterparam period = 2n
set vdiff = 0
set last_vdiff = 0
set last_line = 0
set slope = 1.5e-9
set centre = 0
repeat 5
  alterparam vd = $vdiff
  reset
  tran 10p 24n
  meas tran r8 when v(rref)={vdd/2} fall=8 > /dev/null
  meas tran r9 when v(rref)={vdd/2} fall=9 > /dev/null
  meas tran r10 when v(rref)={vdd/2} fall=10 > /dev/null
  let w8 = r8 + 1e-9
  let w9 = r9 + 1e-9
  let w10 = r10 + 1e-9
  set w8 = "$&w8"
  set w9 = "$&w9"
  set w10 = "$&w10"
  meas tran q8 when v(tap4)={vdd/2} fall=1 td=$w8 > /dev/null
  meas tran q9 when v(tap4)={vdd/2} fall=1 td=$w9 > /dev/null
  meas tran q10 when v(tap4)={vdd/2} fall=1 td=$w10 > /dev/null
  let line_now = ((q8 - r8) + (q9 - r9) + (q10 - r10)) / 3
  * the first pass, at Vdiff = 0, gives the band centre
  if $centre = 0
    set centre = "$&line_now"
  end
  * secant slope once two points differ enough
  let moved = $vdiff - $last_vdiff
  if abs(moved) gt 2e-3
    let fresh = (line_now - $last_line) / moved
    set slope = "$&fresh"
  end
  set last_vdiff = $vdiff
  set last_line = "$&line_now"
  let next = $vdiff + (2e-9 - line_now) / $slope
  set vdiff = "$&next"
end
alterparam vd = $vdiff
reset
tran 10p 40n
set wr_singlescale
set wr_vecnames
wrdata line_lock.txt v(rref) v(tap1) v(tap2) v(tap3) v(tap4)
let lock_vdiff_mv = $vdiff * 1000
let centre_ps = $centre * 1e12
echo "lock_vdiff_mv = $&lock_vdiff_mv"
echo "centre_ps = $&centre_ps"

* ---------------------------------------------------------------------------
* Start level: the searched band at three quarters of its centre, 500 MHz
* ---------------------------------------------------------------------------
* The same secant search, started at the window edge. Edges pair as above,
* since the short line still ends more than half a period after its edge.
if $mismatch = 0
  let goal = 0.75 * $centre
  set goal = "$&goal"
  set start = -0.3
  set last_start = $vdiff
  set last_line = 2e-9
  repeat 5
    alterparam vd = $start
    reset
    tran 10p 24n
    meas tran r8 when v(rref)={vdd/2} fall=8 > /dev/null
    meas tran r9 when v(rref)={vdd/2} fall=9 > /dev/null
    meas tran r10 when v(rref)={vdd/2} fall=10 > /dev/null
    let w8 = r8 + 1e-9
    let w9 = r9 + 1e-9
    let w10 = r10 + 1e-9
    set w8 = "$&w8"
    set w9 = "$&w9"
    set w10 = "$&w10"
    meas tran q8 when v(tap4)={vdd/2} fall=1 td=$w8 > /dev/null
    meas tran q9 when v(tap4)={vdd/2} fall=1 td=$w9 > /dev/null
    meas tran q10 when v(tap4)={vdd/2} fall=1 td=$w10 > /dev/null
    let line_now = ((q8 - r8) + (q9 - r9) + (q10 - r10)) / 3
    let moved = $start - $last_start
    if abs(moved) gt 2e-3
      let fresh = (line_now - $last_line) / moved
      set slope = "$&fresh"
    end
    set last_start = $start
    set last_line = "$&line_now"
    let next = $start + ($goal - line_now) / $slope
    * clamp a wild secant step
    if next lt -0.6
      let next = -0.6
    end
    set start = "$&next"
  end
  let start_vdiff_mv = $last_start * 1000
  let start_error_pct = ($last_line / $goal - 1) * 100
  echo "start_vdiff_mv = $&start_vdiff_mv"
  echo "start_error_pct = $&start_error_pct"
end

* ---------------------------------------------------------------------------
* Detector, pump and common-mode offsets
* ---------------------------------------------------------------------------
* The loop settles at the skew (tap4 after the replica) where the detector's
* pulses give a net differential pump current that cancels the common-mode
* loop's imbalance, so each offset in time is its current over the slope of
* that current against skew. The slope comes from a second run with tap4
* 20 ps late. The detector's own part is the skew at which up and dn are
* equally wide, and the pumps' part is the rest of the zero-skew current.
* The common-mode loop is held at rest (preset), where its fixed sinks set
* the imbalance.
let off_supply = v(vdd)[0]
let off_half = off_supply/2
set off_supply = "$&off_supply"
set off_half = "$&off_half"
let off_side_p = 0.35 + $vdiff/2
let off_side_n = 0.35 - $vdiff/2
alter voff_p = $&off_side_p
alter voff_n = $&off_side_n
alter @voff_ref[pulse] = [ $off_supply 0 1n 30p 30p 970p 2n ]
alter @voff_fb[pulse] = [ $off_supply 0 1n 30p 30p 970p 2n ]
tran 2p 24n 0 10p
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
alter @voff_fb[pulse] = [ $off_supply 0 1.02n 30p 30p 970p 2n ]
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
