Gemlin near window bench
* ---------------------------------------------------------------------------
* near.sp    tap_sampler's near window against the tap4 error
* ---------------------------------------------------------------------------

.option method=trap

* tap4 offsets: lead cycles at first_offset, then two runs of steps
.param period=2n vcm=0.35 code=16 start=1n
.param lead=3 first_offset=0 first_step=0 first_count=1 second_offset=0 second_step=0

* ---------------------------------------------------------------------------
* Supplies, bias and band
* ---------------------------------------------------------------------------

vdd     vdd      0  {vdd}
xbias   vdd 0 vdd nref pref ref_bias
vctrlp  vctrl_p  0  {vcm}
vctrln  vctrl_n  0  {vcm}
vvin    vin      0  0.6
vpre    preset   0  0
vhigh   high     0  {vdd}

* the line only loads n0 here, and its input does not follow the band
vb4     b4       0  {vdd*floor(code/16)}
vb3     b3       0  {vdd*(floor(code/8)-2*floor(code/16))}
vb2     b2       0  {vdd*(floor(code/4)-2*floor(code/8))}
vb1     b1       0  {vdd*(floor(code/2)-2*floor(code/4))}
vb0     b0       0  {vdd*(code-2*floor(code/2))}

* ---------------------------------------------------------------------------
* Reference side, as in dll_core
* ---------------------------------------------------------------------------
* The receiver drives the line, the replica and the sampler clock buffer
* with their loads in the loop, so the lead of sclk on rref is the loop's.
* A stand-in for the detector's input moved that lead by 2 ps, so the
* detector itself is here.

vref    ref_src  0  pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref    ref_src  ref  50
xin     vdd 0 ref n0 aux in_buf
xline   vdd 0 nref vctrl_p vctrl_n b4 b3 b2 b1 b0 n0 n1 n2 n3 n4 vcdl

xtr     vdd 0 n0 rref tap_buf
xtc     vdd 0 aux sclk tap_buf
xsr     vdd 0 rref vin hold_r sample_load
xdr     vdd 0 0 rref tap_dummy
xdc     vdd 0 sclk 0 tap_dummy
xrel    vdd 0 preset aux rst pd_release
xdet    vdd 0 aux ref_ok ref_detect
cw_n0   n0       0  4f
cw_rref rref     0  6f

* ---------------------------------------------------------------------------
* Tap side
* ---------------------------------------------------------------------------
* tap4 comes from a second receiver, whose output stage is the line's own
* (the last stage's output inverter), through a tap buffer loaded as in the
* loop. The source is behavioural, since a pulse source cannot move its
* edges cycle by cycle; cycle k starts a quarter period ahead of its edge,
* where the source is flat. tap1 to tap3 stay high: in the loop they switch
* a quarter period or more away from the sampling edge.

.func tap_offset(k) {k < lead ? first_offset : k < lead + first_count ? first_offset + (k - lead) * first_step : second_offset + (k - lead - first_count) * second_step}
.func tap_cycle(u) {floor((u + period/4) / period)}
.func tap_phase(u) {u - tap_cycle(u) * period - tap_offset(tap_cycle(u))}
.func tap_wave(p) {p < 0 ? 0 : p < 50p ? p/50p : p < period/2 ? 1 : p < period/2 + 50p ? 1 - (p - period/2)/50p : 0}
btap    tap_src  0  v={vdd * tap_wave(tap_phase(time - start))}
rtap    tap_src  tap_ref  50
xin4    vdd 0 tap_ref m4 m_aux in_buf
xtm     vdd 0 m4 m_rep tap_buf
cw_m4   m4       0  4f

xt4     vdd 0 m4 tap4 tap_buf
xs4     vdd 0 tap4 vin hold_4 sample_load
cw_tap4 tap4     0  6f

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------

xpd     vdd 0 rref tap4 0 up up_b dn dn_b pd_dyn
xsmp    vdd 0 sclk high high high tap4 s1 s2 s3 s4 near tap_sampler

.control
set noaskquit
save vdd rref tap4 near

* ---------------------------------------------------------------------------
* Sweeps
* ---------------------------------------------------------------------------
* Each cycle's tap4 error is read as the loop reads it, tap4's fall against
* rref's at vdd/2, and near is read at the next sampling edge. near must
* hold its level from 0.3 ns after the rising clock edge to the next one.
* The coarse run steps the offset by 6 ps from -66 ps to +66 ps; the fine
* run steps each bracket that the coarse run found by 1 ps, from 2 ps ahead
* of it, since the same offset reads up to about 1 ps apart in two runs.

set period = 2e-9
set lead = 3
set near_clean = 1
set coarse_from = -66
set coarse_step = 6
set coarse_count = 23
set fine_count = 10

alterparam first_offset = {$coarse_from}e-12
alterparam first_step = {$coarse_step}e-12
alterparam first_count = $coarse_count
let cycles = $lead + $coarse_count
set cycles = "$&cycles"
let stop = 1e-9 + ($cycles + 1) * $period
set stop = "$&stop"
reset
tran 10p $stop 0 10p
meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let vh = vsup / 2
set vh = "$&vh"
set vsup = "$&vsup"

set pass = 1
while $pass le 2
  set sweep = $curplot
  setplot new
  set store = $curplot
  let error = vector($cycles)
  let level = vector($cycles)
  setplot $sweep
  let k = $lead
  while k lt $cycles
    let edge = k + 1
    set edge = "$&edge"
    meas tran t_ref when v(rref)=$vh fall=$edge > /dev/null
    let t_from = t_ref - $period / 2
    let t_read = t_ref + $period
    let t_hold = t_ref + $period / 2 + 0.3e-9
    let t_end = t_ref + 3 * $period / 2
    set t_from = "$&t_from"
    set t_read = "$&t_read"
    set t_hold = "$&t_hold"
    set t_end = "$&t_end"
    meas tran t_tap when v(tap4)=$vh fall=1 td=$t_from > /dev/null
    meas tran held find v(near) at=$t_read > /dev/null
    meas tran top max v(near) from=$t_hold to=$t_end > /dev/null
    meas tran bottom min v(near) from=$t_hold to=$t_end > /dev/null
    if top - bottom gt 0.2 * $vsup
      set near_clean = 0
    end
    let {$store}.error[k] = (t_tap - t_ref) * 1e12
    let {$store}.level[k] = held gt $vh
    let k = k + 1
  end
  destroy $sweep
  setplot $store

  if $pass eq 1
    * brackets: the first low-to-high pair and the high-to-low pair after it
    let rise = -1
    let fall = -1
    let k = $lead + 1
    while k lt $cycles
      if level[k] eq 1 & level[k-1] eq 0 & rise lt 0
        let rise = k
      end
      if level[k] eq 0 & level[k-1] eq 1 & rise ge 0 & fall lt 0
        let fall = k
      end
      let k = k + 1
    end
    if rise lt 0 | fall lt 0
      echo "no window within the coarse run"
      break
    end
    let early_from = ($coarse_from + (rise - 1 - $lead) * $coarse_step - 2) * 1e-12
    let late_from = ($coarse_from + (fall - 1 - $lead) * $coarse_step - 2) * 1e-12
    set early_from = "$&early_from"
    set late_from = "$&late_from"
    alterparam first_offset = $early_from
    alterparam first_step = 1e-12
    alterparam first_count = $fine_count
    alterparam second_offset = $late_from
    alterparam second_step = 1e-12
    let cycles = $lead + 2 * $fine_count
    set cycles = "$&cycles"
    let stop = 1e-9 + ($cycles + 1) * $period
    set stop = "$&stop"
    reset
    tran 10p $stop 0 10p
  end
  let pass = $pass + 1
  set pass = "$&pass"
end

* each edge halfway between the two cycles around it; 999 marks none found
let near_early_ps = 999
let near_late_ps = 999
if $pass eq 3
  let k = $lead + 1
  while k lt $lead + $fine_count
    if level[k] eq 1 & level[k-1] eq 0 & near_early_ps eq 999
      let near_early_ps = (error[k] + error[k-1]) / 2
    end
    let k = k + 1
  end
  let k = $lead + $fine_count + 1
  while k lt $cycles
    if level[k] eq 0 & level[k-1] eq 1 & near_late_ps eq 999
      let near_late_ps = (error[k] + error[k-1]) / 2
    end
    let k = k + 1
  end
end

* A window edge not found, or near changing between sampling edges, prints
* no figure, so the rows read unmeasured.
if $near_clean eq 1
  if near_early_ps ne 999
    echo "near_early_ps = $&near_early_ps"
  end
  if near_late_ps ne 999
    echo "near_late_ps = $&near_late_ps"
  end
else
  echo "near changes between sampling edges"
end
.endc
.end
