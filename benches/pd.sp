Gemlin phase detector bench
* ---------------------------------------------------------------------------
* pd.sp    Detector release and tap sampler
* ---------------------------------------------------------------------------

.option method=trap

* sweep: fb slips by one step a cycle against ref, from start
* release: fb lags by a quarter period, preset falls T/8 later each event
.param period=2n step=2p start=-80p
.param pre_fall=1.5n pre_low=1 pre_period=2

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdd     vdd      0  {vdd}
vvin    vin      0  0.6
vvcm    vcm      0  0.35
vctrlp  vctrl_p  0  0.35
vctrln  vctrl_n  0  0.35
xbias   vdd 0 vdd nref pref ref_bias

* ---------------------------------------------------------------------------
* Reference side
* ---------------------------------------------------------------------------
* The source falls at 1 ns plus whole periods, which is the sampling edge at
* ref and clk. ref_in stands for the in_buf output. The sampler clock buffer
* also carries a dummy detector input, which brings its load and its edge
* within 1 ps of the replica.

vref    ref_src  0  pulse({vdd} 0 1n 50p 50p {period/2-50p} {period})
rref    ref_src  ref_g  50
xrefp   ref_in ref_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrefn   ref_in ref_g 0   0   sg13_lv_nmos w=2u l=0.13u

xbuf_r  vdd 0 ref_in ref tap_buf
xbuf_c  vdd 0 ref_in clk tap_buf
xload_r vdd 0 ref vin hold_r sample_load
xdum_r  vdd 0 0 ref tap_dummy
xdum_c  vdd 0 clk 0 tap_dummy

* ---------------------------------------------------------------------------
* Feedback side and sampler taps
* ---------------------------------------------------------------------------
* Behavioural sources, since a pulse source with this period stalls the
* time step at its own breakpoints. They are stimulus only, behind 50 ohm.
* tap1, tap2 and tap3 run 60, 30 and -30 ps from fb, so each sampler input
* crosses the clock edge at its own point of the sweep, as in the loop where
* no two taps switch together.

.param fb_period={period+step}
.func fb_phase(t) {(t/fb_period - floor(t/fb_period)) * fb_period}
.func fb_wave(t) {t < 0 ? 1 : fb_phase(t) < 50p ? 1 - fb_phase(t)/50p : fb_phase(t) < fb_period/2 ? 0 : fb_phase(t) < fb_period/2 + 50p ? (fb_phase(t) - fb_period/2)/50p : 1}
bfb     fb_src   0  v={vdd * fb_wave(time - 1n - start)}
btap1   tap1_src 0  v={vdd * fb_wave(time - 1n - start - 60p)}
btap2   tap2_src 0  v={vdd * fb_wave(time - 1n - start - 30p)}
btap3   tap3_src 0  v={vdd * fb_wave(time - 1n - start + 30p)}

rfb4    fb_src   fb_g4 50
rfb1    tap1_src fb_g1 50
rfb2    tap2_src fb_g2 50
rfb3    tap3_src fb_g3 50
xfbp4   fb_in4 fb_g4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xfbn4   fb_in4 fb_g4 0   0   sg13_lv_nmos w=2u l=0.13u
xfbp1   fb_in1 fb_g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xfbn1   fb_in1 fb_g1 0   0   sg13_lv_nmos w=2u l=0.13u
xfbp2   fb_in2 fb_g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xfbn2   fb_in2 fb_g2 0   0   sg13_lv_nmos w=2u l=0.13u
xfbp3   fb_in3 fb_g3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xfbn3   fb_in3 fb_g3 0   0   sg13_lv_nmos w=2u l=0.13u

xbuf_4  vdd 0 fb_in4 fb   tap_buf
xbuf_1  vdd 0 fb_in1 tap1 tap_buf
xbuf_2  vdd 0 fb_in2 tap2 tap_buf
xbuf_3  vdd 0 fb_in3 tap3 tap_buf
xload_4 vdd 0 fb   vin hold_4 sample_load
xload_1 vdd 0 tap1 vin hold_1 sample_load
xload_2 vdd 0 tap2 vin hold_2 sample_load
xload_3 vdd 0 tap3 vin hold_3 sample_load
xdum_1  vdd 0 tap1 0 tap_dummy
xdum_2  vdd 0 tap2 0 tap_dummy
xdum_3  vdd 0 tap3 0 tap_dummy

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------

vpre    pre_src  0  pulse(0 {vdd} {pre_fall} 50p 50p {pre_low} {pre_period})
rpre    pre_src  pre_g  50
xprep   preset pre_g vdd vdd sg13_lv_pmos w=1u l=0.13u
xpren   preset pre_g 0   0   sg13_lv_nmos w=0.5u l=0.13u

xrel    vdd 0 preset ref_in rst pd_release
xpd     vdd 0 ref fb rst up up_b dn dn_b pd_dyn
xsmp    vdd 0 clk tap1 tap2 tap3 fb s1 s2 s3 s4 near tap_sampler

* ---------------------------------------------------------------------------
* Crossed pumps as the detector load
* ---------------------------------------------------------------------------

xpump_p vdd 0 dn dn_b up up_b nref pref 0 vcm vcm vctrl_p cp_half
xpump_n vdd 0 up up_b dn dn_b nref pref 0 vcm vcm vctrl_n cp_half

.control
set noaskquit
save vdd ref fb clk tap1 tap2 tap3 up dn s1 s2 s3 s4 rst preset

* ---------------------------------------------------------------------------
* Skew sweep
* ---------------------------------------------------------------------------

set period = 2e-9
set cycles = 80
tran 5p 166n
set sweep = $curplot

* Per-cycle results go to a plot of their own, away from the time scale.
setplot new
set store = $curplot
let skew = vector($cycles)
let width_up = vector($cycles)
let width_dn = vector($cycles)
let skew_1 = vector($cycles)
let skew_2 = vector($cycles)
let skew_3 = vector($cycles)
let skew_4 = vector($cycles)
let sample_1 = vector($cycles)
let sample_2 = vector($cycles)
let sample_3 = vector($cycles)
let sample_4 = vector($cycles)
setplot $sweep

meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let vh = vsup / 2
set vh = "$&vh"
set vsup = "$&vsup"

* Edge 1 comes before the release, so the first comparison is edge 2.
* Widths are pulse areas over the supply, as the pumps integrate them.
let k = 0
while k lt $cycles
  let edge = k + 2
  set edge = "$&edge"
  meas tran t_ref when v(ref)=$vh fall=$edge > /dev/null
  meas tran t_fb when v(fb)=$vh fall=$edge > /dev/null
  let t_from = t_ref - $period / 4
  let t_to = t_ref + 3 * $period / 4
  set t_from = "$&t_from"
  set t_to = "$&t_to"
  meas tran area_up integ v(up) from=$t_from to=$t_to > /dev/null
  meas tran area_dn integ v(dn) from=$t_from to=$t_to > /dev/null
  let {$store}.skew[k] = (t_fb - t_ref) * 1e12
  let {$store}.width_up[k] = area_up / $vsup * 1e12
  let {$store}.width_dn[k] = area_dn / $vsup * 1e12

  meas tran t_clk when v(clk)=$vh fall=$edge > /dev/null
  let t_hold = t_clk + $period / 2
  set t_hold = "$&t_hold"
  meas tran t_1 when v(tap1)=$vh fall=$edge > /dev/null
  meas tran t_2 when v(tap2)=$vh fall=$edge > /dev/null
  meas tran t_3 when v(tap3)=$vh fall=$edge > /dev/null
  meas tran t_4 when v(fb)=$vh fall=$edge > /dev/null
  meas tran level_1 find v(s1) at=$t_hold > /dev/null
  meas tran level_2 find v(s2) at=$t_hold > /dev/null
  meas tran level_3 find v(s3) at=$t_hold > /dev/null
  meas tran level_4 find v(s4) at=$t_hold > /dev/null
  let {$store}.skew_1[k] = (t_1 - t_clk) * 1e12
  let {$store}.skew_2[k] = (t_2 - t_clk) * 1e12
  let {$store}.skew_3[k] = (t_3 - t_clk) * 1e12
  let {$store}.skew_4[k] = (t_4 - t_clk) * 1e12
  let {$store}.sample_1[k] = level_1 gt $vh
  let {$store}.sample_2[k] = level_2 gt $vh
  let {$store}.sample_3[k] = level_3 gt $vh
  let {$store}.sample_4[k] = level_4 gt $vh
  let k = k + 1
end
destroy $sweep
setplot $store

* ---------------------------------------------------------------------------
* Least pulse
* ---------------------------------------------------------------------------
* The detector's gain, offset and dead zone are measured in the loop by the
* model bench; the least pulse here bounds the dn pulses after release.

let pd_min_pulse_ps = 999
let k = 1
while k lt $cycles
  if skew[k-1] lt 0 & skew[k] ge 0
    let share = -skew[k-1] / (skew[k] - skew[k-1])
    let low = (width_up[k-1] + width_dn[k-1]) / 2
    let high = (width_up[k] + width_dn[k]) / 2
    let pd_min_pulse_ps = low + share * (high - low)
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Sampler decision instant
* ---------------------------------------------------------------------------
* A sample reads high once the tap has fallen before the clock edge, so the
* sweep must start high. An input that never flips prints 999.

let sampler_offset_ps = 0
foreach input 1 2 3 4
  let samples = sample_$input
  let skews = skew_$input
  let decision = 999
  let k = 1
  while k lt $cycles
    if samples[k] ne samples[k-1] & decision eq 999
      let decision = (skews[k] + skews[k-1]) / 2
    end
    let k = k + 1
  end
  if samples[0] eq 0
    let decision = 999
  end
  if abs(decision) gt abs(sampler_offset_ps)
    let sampler_offset_ps = decision
  end
end

echo "pd_min_pulse_ps = $&pd_min_pulse_ps"
echo "sampler_offset_ps = $&sampler_offset_ps"
set min_pulse = "$&pd_min_pulse_ps"

* ---------------------------------------------------------------------------
* Release at eight phases of preset against ref
* ---------------------------------------------------------------------------
* preset is low for three periods and high for two. Each event must drop
* rst within one period of preset, start with an up pulse, keep every dn
* pulse within 1.25 times the minimum pulse, and give no pulse while rst
* is high.

alterparam step = 0
alterparam start = 5e-10
alterparam pre_fall = 4.3e-9
alterparam pre_low = 6e-9
alterparam pre_period = 10.25e-9
reset
tran 5p 88n

let release_ok = 1
let last_rst = 0
foreach event 1 2 3 4 5 6 7 8
  meas tran t_pre when v(preset)=$vh fall=$event > /dev/null
  meas tran t_rst when v(rst)=$vh fall=$event > /dev/null
  if t_rst lt t_pre | t_rst gt t_pre + $period + 0.5e-9 | t_rst lt last_rst + 5e-9
    let release_ok = 0
  end
  let last_rst = t_rst
  set t_rst = "$&t_rst"
  meas tran t_up when v(up)=$vh rise=1 td=$t_rst > /dev/null
  meas tran t_dn when v(dn)=$vh rise=1 td=$t_rst > /dev/null
  if t_up ge t_dn
    let release_ok = 0
  end
  foreach window 0 1 2
    let t_from = t_rst + $window * $period
    let t_to = t_from + $period
    set t_from = "$&t_from"
    set t_to = "$&t_to"
    meas tran area_dn integ v(dn) from=$t_from to=$t_to > /dev/null
    if area_dn / $vsup * 1e12 gt 1.25 * $min_pulse
      let release_ok = 0
    end
  end
  let t_from = t_pre - 3e-9
  let t_to = t_pre
  set t_from = "$&t_from"
  set t_to = "$&t_to"
  meas tran area_held integ v(up) from=$t_from to=$t_to > /dev/null
  meas tran area_held_dn integ v(dn) from=$t_from to=$t_to > /dev/null
  if (area_held + area_held_dn) / $vsup * 1e12 gt 5
    let release_ok = 0
  end
end
echo "release_ok = $&release_ok"
.endc
.end
