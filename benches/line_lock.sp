* gemlin line bench: lock point, spacing and duty
* ---------------------------------------------------------------------------
* line_lock.sp    Delay line at lock: spacing, duty, start level
* ---------------------------------------------------------------------------

* The models, the cells and the line itself are included by the line bench's
* driver (gemlin.line_bench), which runs this deck beside the sweep decks once
* the search deck has found the band and its centre.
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

* the search deck's matched pair, which tells it a mismatch sample from
* nominal devices; nothing here reads it, and it stays so that the lock deck
* holds the search deck's circuit device for device
vma ma 0 0.6
vmb mb 0 0.6
xma ma vin 0 0 sg13_lv_nmos w=1u l=0.13u
xmb mb vin 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set noaskquit
set start_level = 1

* ---------------------------------------------------------------------------
* Band, centre and mismatch flag from the search deck
* ---------------------------------------------------------------------------
* The driver replaces each of these three lines with what the search deck
* printed, so that the search runs once a corner.
set mismatch = 0
set code = 0
set centre = 0
alterparam code = $code

* ---------------------------------------------------------------------------
* Vdiff that holds the line at one period, 500 MHz edges
* ---------------------------------------------------------------------------
* Each reference edge is paired with the first tap4 edge half a period after
* it, as the detector pairs them once released.
alterparam period = 2n
* The search deck's centre is the first point, at Vdiff = 0, and the secant
* starts from the slope guess.
set last_vdiff = 0
set last_line = $centre
set slope = 1.5e-9
let next = (2e-9 - $centre) / $slope
set vdiff = "$&next"
if abs(2e-9 - $centre) lt 5e-14
  set vdiff = 0
end
if $vdiff ne 0
  repeat 4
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
    * stop once the line is within 0.05 ps of the period
    if abs(2e-9 - line_now) lt 5e-14
      set vdiff = $last_vdiff
      break
    end
  end
end
alterparam vd = $vdiff
reset
tran 10p 40n
set wr_singlescale
set wr_vecnames
wrdata line_lock.txt v(rref) v(tap1) v(tap2) v(tap3) v(tap4)
let lock_vdiff_mv = $vdiff * 1000
echo "lock_vdiff_mv = $&lock_vdiff_mv"

* ---------------------------------------------------------------------------
* Start level: the searched band at three quarters of its centre, 500 MHz
* ---------------------------------------------------------------------------
* The same secant search, started at the window edge. Edges pair as above,
* since the short line still ends more than half a period after its edge.
if $mismatch = 0 & $start_level = 1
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
    if abs($goal - line_now) lt 5e-14
      break
    end
  end
  let start_vdiff_mv = $last_start * 1000
  let start_error_pct = ($last_line / $goal - 1) * 100
  echo "start_vdiff_mv = $&start_vdiff_mv"
  echo "start_error_pct = $&start_error_pct"
end

.endc
.end
