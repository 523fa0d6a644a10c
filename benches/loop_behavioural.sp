Gemlin behavioural loop: sign, edge pairing and preset release
* ----------------------------------------------------------------
* loop_behavioural.sp    DLL loop closed on behavioural blocks
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------

.param vdd       = 1.2
.param vmid      = 0.6
.param period    = 2n
.param tedge     = 50p
.param vcm       = 0.35
.param icp       = 30u
.param icm       = 3u
.param cctrl     = 0.9p
.param vclamp    = 50m

* line: 2 ns at Vdiff = 0, +-25% over Vdiff = +-0.3 V
.param cnode     = 10f
.param tnode     = {period/8}
.param tbuffer   = 40p
.param kline     = {0.25/0.3}
.param vdiff_max = 0.6
.param vwidth    = 10m
.param vrail     = 30m

* A node starts to slew only once its input crosses the threshold, and its
* current ramps in over vwidth, so half of vwidth is added to the swing.
.param inode     = {cnode*(vmid+vwidth/2)/tnode}
.param ibuffer   = {cnode*(vmid+vwidth/2)/tbuffer}

* run case
.param vdiff0    = -0.3
.param retime    = 1

* The bridges into the detector snap every edge to the next time point,
* so the step is held at 1 ps.
.param tstep     = 1p

* The release instant is counted from the reference sampling edge (replica
* output falling), which trails the source edge by in_buf and the replica.
.param tref      = 0.5n
.param tsample   = {tref+tedge/2+2*tnode+tbuffer}
.param trelease  = {tsample+10*period+0.3n}

.csparam period   = {period}
.csparam vmid     = {vmid}
.csparam trelease = {trelease}
.csparam tstep    = {tstep}
.csparam icp      = {icp}
.csparam cctrl    = {cctrl}

* ----------------------------------------------------------------
* Behavioural cells
* ----------------------------------------------------------------

* Each node slews at a fixed current toward the rail picked by its input,
* so every edge is a ramp. The current scales with v(rate). Only the side
* picked by the input conducts, because a node pulled both ways held its
* rail until the input left the band and then let go on a time point.
.subckt starved_node in out rate
cnode out 0 {cnode}
bnode 0 out i={inode}*v(rate)*(v(in) < {vmid-vwidth} ? tanh(({vdd}-v(out))/{vrail})
+ : v(in) < {vmid} ? ({vmid}-v(in))/{vwidth}*tanh(({vdd}-v(out))/{vrail})
+ : v(in) < {vmid+vwidth} ? ({vmid}-v(in))/{vwidth}*tanh(v(out)/{vrail})
+ : -tanh(v(out)/{vrail}))
.ends

.subckt stage in out rate
xfirst  in  mid rate starved_node
xsecond mid out rate starved_node
.ends

.subckt tap_buffer in out
cnode out 0 {cnode}
bnode 0 out i={ibuffer}*(v(in) < {vmid-vwidth} ? tanh(({vdd}-v(out))/{vrail})
+ : v(in) < {vmid} ? ({vmid}-v(in))/{vwidth}*tanh(({vdd}-v(out))/{vrail})
+ : v(in) < {vmid+vwidth} ? ({vmid}-v(in))/{vwidth}*tanh(v(out)/{vrail})
+ : -tanh(v(out)/{vrail}))
.ends

* ----------------------------------------------------------------
* Sources
* ----------------------------------------------------------------

vref    ref    0 pulse(0 {vdd} {tref} {tedge} {tedge} {period/2-tedge} {period})
vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
vselect select 0 {retime*vdd}
vone    one    0 {vdd}
vunity  unity  0 1

* ----------------------------------------------------------------
* Delay line and tap buffers
* ----------------------------------------------------------------

* Scaling the current by 1/(1 + kline*Vdiff) makes the delay linear in
* Vdiff. The law is held flat beyond twice the window.
brate rate 0 v=1/(1+{kline}*min(max(v(vctrl_p)-v(vctrl_n),-{vdiff_max}),{vdiff_max}))

xin_buf  ref    ref_in unity stage
xstage1  ref_in line1  rate  stage
xstage2  line1  line2  rate  stage
xstage3  line2  line3  rate  stage
xstage4  line3  line4  rate  stage

xtap4    line4  tap4    tap_buffer
xreplica ref_in replica tap_buffer

* ----------------------------------------------------------------
* Phase-frequency detector
* ----------------------------------------------------------------

abridge [replica tap4 preset select one] [replica_d tap4_d preset_d select_d one_d] bridge_in
.model bridge_in adc_bridge(in_low={vmid} in_high={vmid} rise_delay=1p fall_delay=1p)

ainv_ref replica_d pd_ref inverter
ainv_fb  tap4_d    pd_fb  inverter

aup    one_d pd_ref null clear up_d null flop
adn    one_d pd_fb  null clear dn_d null flop
aboth  [up_d dn_d]     both  gate_and
aclear [both pd_reset] clear gate_or

* reset path 50 + 50 + 10 + 10 = 120 ps
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
.model flop     d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model gate_and d_and(rise_delay=50p fall_delay=50p)
.model gate_or  d_or(rise_delay=50p fall_delay=50p)

* ----------------------------------------------------------------
* Preset release
* ----------------------------------------------------------------

* The detector reset follows preset through a flop clocked by the replica
* rising edge (reference falling edge), or directly when retime = 0.
ahold       preset_d replica_d null null held null flop_held
ainv_select select_d select_b inverter
aretimed    [select_d held]     reset_retimed gate_select
adirect     [select_b preset_d] reset_direct  gate_select
amerge      [reset_retimed reset_direct] pd_reset gate_merge
.model flop_held   d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=1)
.model gate_select d_and(rise_delay=10p fall_delay=10p)
.model gate_merge  d_or(rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------
* Crossed charge pumps and common-mode pull
* ----------------------------------------------------------------

adac [up_d dn_d pd_reset] [up dn detector_reset] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* up lowers vctrl_p and raises vctrl_n, dn does the opposite. Preset
* gates both pumps and the pull, so Vctrl+- hold their initial values.
bpump_p 0 vctrl_p i=(1-v(preset)/{vdd})*({icp}*(v(dn)*tanh(({vdd}-v(vctrl_p))/{vclamp})-v(up)*tanh(v(vctrl_p)/{vclamp}))
+ + {icm}*tanh(({vcm}-(v(vctrl_p)+v(vctrl_n))/2)/{vclamp}))
bpump_n 0 vctrl_n i=(1-v(preset)/{vdd})*({icp}*(v(up)*tanh(({vdd}-v(vctrl_n))/{vclamp})-v(dn)*tanh(v(vctrl_n)/{vclamp}))
+ + {icm}*tanh(({vcm}-(v(vctrl_p)+v(vctrl_n))/2)/{vclamp}))
cctrl_p vctrl_p 0 {cctrl}
cctrl_n vctrl_n 0 {cctrl}

* ----------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------

* Every run starts from these values (uic) because the operating point
* does not converge on the rail clamps. The line starts empty, as after a
* long low reference. Stage mids left at 0 V send a glitch down the line.
.ic v(vctrl_p)={vcm+vdiff0/2} v(vctrl_n)={vcm-vdiff0/2}
.ic v(xin_buf.mid)={vdd} v(xstage1.mid)={vdd} v(xstage2.mid)={vdd}
.ic v(xstage3.mid)={vdd} v(xstage4.mid)={vdd}
.ic v(ref_in)=0 v(line1)=0 v(line2)=0 v(line3)=0 v(line4)=0
.ic v(tap4)={vdd} v(replica)={vdd}

.option method=trap

* ----------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------

.control
set num_threads=1

* edge helpers
define early(x)                 x[0,length(x)-2]
define later(x)                 x[1,length(x)-1]
define rising(x)                (early(x) lt 0)*(later(x) ge 0)
define falling(x)               (early(x) gt 0)*(later(x) le 0)
define instant(x, t)            early(t) + early(x)*(later(t)-early(t))/(early(x)-later(x)+(early(x) eq later(x)))
define firstof(mask, at, start) vecmin(at*mask*(at gt start) + 1*(1-mask*(at gt start)))
define wrap(x)                  x - period*floor(x/period+0.5)

foreach run 1 2 3
  if $run = 1
    alterparam vdiff0 = -0.3
    alterparam retime = 1
    let span = 2u
    set tag = ""
    set ps  = "_ps"
    set ns  = "_ns"
    set mv  = "_mv"
  end
  if $run = 2
    alterparam vdiff0 = 0.3
    alterparam retime = 1
    let span = 2u
    set tag = "_long"
    set ps  = "_long_ps"
    set ns  = "_long_ns"
    set mv  = "_long_mv"
  end
  if $run = 3
    alterparam vdiff0 = 0.3
    alterparam retime = 0
    let span = 0.5u
    set tag = "_unretimed"
    set ps  = "_unretimed_ps"
    set ns  = "_unretimed_ns"
    set mv  = "_unretimed_mv"
  end
  let tstop = trelease + span
  reset
  save ref_in line4 replica tap4 vctrl_p vctrl_n up dn detector_reset
  tran $&tstep $&tstop 0 $&tstep uic

  * reference sampling edge and line delay under preset
  let level   = v(replica) - vmid
  let tsample = firstof(falling(level), instant(level, time), 0)
  let level   = v(ref_in) - vmid
  let tin     = firstof(rising(level), instant(level, time), 0)
  let level   = v(line4) - vmid
  let tout    = firstof(rising(level), instant(level, time), 0)

  * tap4 sampling edges after release
  let level = v(tap4) - vmid
  let tc    = instant(level, time)
  let edge  = falling(level)*(tc gt trelease)
  let error = wrap(tc - tsample)

  * first five cycles
  let ek = vector(5)
  let tk = firstof(edge, tc, trelease)
  let k  = 0
  repeat 5
    let ek[k] = wrap(tk - tsample)
    let tk    = firstof(edge, tc, tk+period/2)
    let k     = k + 1
  end

  * last 50 cycles
  let late   = early(time) gt (tstop-50*period)
  let window = edge*late
  let count  = nint(mean(window)*length(window))
  let static = mean(error*window)/mean(window)
  let worst  = vecmax(abs(error*window))
  let vdiff  = v(vctrl_p) - v(vctrl_n)
  let vd     = early(vdiff)
  let drift  = vecmax(vd*window - 10*(1-window)) - vecmin(vd*window + 10*(1-window))
  let locked = (count ge 49)*(worst le 10p)*(drift le 1m)

  * settling within 10 ps
  let bad     = edge*(abs(error) gt 10p)
  let tbad    = vecmax(tc*bad)
  let tsettle = firstof(edge, tc, tbad)
  let tsettle = tsettle - (tsettle gt tstop)*(tsettle-tstop)

  * first pulses and detector release
  let level  = v(dn) - 0.5
  let dn_on  = firstof(rising(level), instant(level, time), trelease)
  let dn_off = firstof(falling(level), instant(level, time), dn_on)
  let level  = v(up) - 0.5
  let up_on  = firstof(rising(level), instant(level, time), trelease)
  let up_off = firstof(falling(level), instant(level, time), up_on)
  let level  = v(detector_reset) - 0.5
  let freed  = firstof(falling(level), instant(level, time), trelease)
  let phase  = freed - tsample - period*floor((freed-tsample)/period)

  * figures
  let line_delay_ns    = (tout-tin)*1e9
  let start_error_ps   = ek[0]*1e12
  let first_dn_ps      = (dn_off-dn_on)*1e12
  let first_up_ps      = (up_off-up_on)*1e12
  let reset_release_ps = phase*1e12
  let static_error_ps  = static*1e12
  let worst_error_ps   = worst*1e12
  let settle_ns        = (tsettle-trelease)*1e9
  let vdiff_final_mv   = vdiff[length(vdiff)-1]*1e3
  let vdiff_drift_mv   = drift*1e3

  echo "locked$tag = $&locked"
  echo "line_delay$ns = $&line_delay_ns"
  echo "start_error$ps = $&start_error_ps"
  echo "detector_release$ps = $&reset_release_ps"
  echo "first_dn$ps = $&first_dn_ps"
  echo "first_up$ps = $&first_up_ps"
  echo "worst_error$ps = $&worst_error_ps"
  echo "vdiff_final$mv = $&vdiff_final_mv"

  * a mean of errors near +-T/2 means nothing, so these are left out of run 3
  if $run lt 3
    echo "static_error$ps = $&static_error_ps"
    echo "settle$ns = $&settle_ns"
    echo "vdiff_drift$mv = $&vdiff_drift_mv"
  end

  if $run = 1
    let beta = 1 - (ek[4]/ek[0])^(1/4)
    set beta_measured = "$&beta"
    let delay = tout - tin
    let preset_vdiff = vdiff[0]
    set delay_short = "$&delay"
    set vdiff_short = "$&preset_vdiff"
  end
  if $run = 2
    let delay = tout - tin
    let preset_vdiff = vdiff[0]
    set delay_long = "$&delay"
    set vdiff_long = "$&preset_vdiff"
  end
  destroy all
end

* loop gain per cycle
let kdl           = ($delay_long - $delay_short)/($vdiff_long - $vdiff_short)
let kdl_ns_per_v  = kdl*1e9
let beta_measured = $beta_measured
let beta_formula  = 2*icp*kdl/cctrl
echo "kdl_ns_per_v = $&kdl_ns_per_v"
echo "beta_measured = $&beta_measured"
echo "beta_formula = $&beta_formula"
.endc
.end
