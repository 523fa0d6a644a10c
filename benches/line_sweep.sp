* gemlin line bench: range and slope sweep
* ---------------------------------------------------------------------------
* line_sweep.sp    Delay line bands swept across the Vdiff window
* ---------------------------------------------------------------------------

* The models, the cells and the line itself are included by the line bench's
* driver (gemlin.line_bench), which also sets the list of bands below. The
* offsets circuits of the lock deck are left out. They only share the supply
* and the reference bias, and sit still through the sweep, yet they slow
* every transient by half.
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

.control
set noaskquit
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* ---------------------------------------------------------------------------
* Mismatch sample or nominal devices
* ---------------------------------------------------------------------------
* No range or slope row is judged under mismatch, so a mismatch sample
* stops here, whatever the driver expected.
op
let mismatch = abs(i(vma) - i(vmb)) / abs(i(vma)) gt 1e-9
set mismatch = "$&mismatch"
echo "mismatch_sample = $mismatch"

if $mismatch = 0

* ---------------------------------------------------------------------------
* Band for 500 MHz and its centre, as in the lock deck
* ---------------------------------------------------------------------------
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
  alterparam period = 2n
  alterparam vd = 0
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
  set centre = "$&line_now"
  let centre_ps = $centre * 1e12
  echo "centre_ps = $&centre_ps"

* ---------------------------------------------------------------------------
* Range and slope sweep
* ---------------------------------------------------------------------------
* The clock period follows each band's expected delay, scaled by the searched
* band's centre so that a slow corner still fits four edges in the run. The
* fourth edge after the operating point is timed: the first ones are slower
* while the floating plates of the band capacitors find their level. Each
* stage's edge is paired with the first one after its input's, so the line
* may hold several edges. The bands that give the slope take steps of 5 ps
* at most, because with 25 ps steps band 0's delay at the fast corner moved
* by up to 12 ps against about 50 ps between its points.
  let pace = $centre / (3.3e-9 * (0.35 + 0.035 * $code))
  set pace = "$&pace"
  foreach band $bands
    let per = 3.3e-9 * (0.35 + 0.035 * $band) * $pace
    if per lt 2.5e-9
      let per = 2.5e-9
    end
    let stop = 5.7 * per + 1.5e-9
    set per = "$&per"
    set stop = "$&stop"
    alterparam code = $band
    alterparam period = $per
    set points = ( -0.3 0 0.3 )
    set longest = 25p
    if $band = 0 | $band = 10 | $band = 21 | $band = 31
      set points = ( -0.3 -0.25 -0.125 0 0.125 0.25 0.3 )
      set longest = 5p
    end
    foreach point $points
      alterparam vd = $point
      reset
      tran 25p $stop 0 $longest
      meas tran r0 when v(n0)={vdd/2} rise=4 > /dev/null
      meas tran f0 when v(n0)={vdd/2} fall=4 > /dev/null
      set r0 = "$&r0"
      set f0 = "$&f0"
      meas tran r1 when v(n1)={vdd/2} rise=1 td=$r0 > /dev/null
      meas tran f1 when v(n1)={vdd/2} fall=1 td=$f0 > /dev/null
      set r1 = "$&r1"
      set f1 = "$&f1"
      meas tran r2 when v(n2)={vdd/2} rise=1 td=$r1 > /dev/null
      meas tran f2 when v(n2)={vdd/2} fall=1 td=$f1 > /dev/null
      set r2 = "$&r2"
      set f2 = "$&f2"
      meas tran r3 when v(n3)={vdd/2} rise=1 td=$r2 > /dev/null
      meas tran f3 when v(n3)={vdd/2} fall=1 td=$f2 > /dev/null
      set r3 = "$&r3"
      set f3 = "$&f3"
      meas tran r4 when v(n4)={vdd/2} rise=1 td=$r3 > /dev/null
      meas tran f4 when v(n4)={vdd/2} fall=1 td=$f3 > /dev/null
      let delay = ((r4 - r0) + (f4 - f0)) / 2
      echo "sweep $band $point $&delay"
    end
  end
end
.endc
.end
