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

* the search deck's matched pair, which tells it a mismatch sample from
* nominal devices; nothing here reads it, and it stays so that the sweep deck
* holds the search deck's circuit device for device
vma ma 0 0.6
vmb mb 0 0.6
xma ma vin 0 0 sg13_lv_nmos w=1u l=0.13u
xmb mb vin 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set noaskquit
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* ---------------------------------------------------------------------------
* Band and centre from the search deck
* ---------------------------------------------------------------------------
* The driver replaces both lines with what the search deck printed. No range
* or slope row is judged under mismatch, so the driver runs no sweep deck for
* a mismatch sample.
set code = 0
set centre = 0

* ---------------------------------------------------------------------------
* Range and slope sweep
* ---------------------------------------------------------------------------
* The clock period follows each band's expected delay, scaled by the searched
* band's centre so that a slow corner still fits the edges in the run. The
* third edge after the operating point is timed: the first ones are slower
* while the floating plates of the band capacitors find their level. The
* third read within 0.5 ps of the fourth in band 0 (tt_27C_1v20 and
* ff_m40C_1v26) and band 21 (ff_m40C_1v26), and in band 31 at tt_27C_1v20
* up to 4 ps short of it at +0.3 V, 0.1 % of the delay (design notes 6.7).
* Each stage's edge is paired with the first one after its input's, so the
* line may hold several edges. The bands that give the slope take steps of
* 10 ps at most: with 25 ps steps band 0's delay at the fast corner moved by
* up to 12 ps against about 50 ps between its points; with 10 ps it read
* 0.6 ps to 2.0 ps longer than with 5 ps, and the difference changed by at
* most 0.4 ps from one point to the next, which moves a slope by under 1 %.
let pace = $centre / (3.3e-9 * (0.35 + 0.035 * $code))
set pace = "$&pace"
foreach band $bands
  let per = 3.3e-9 * (0.35 + 0.035 * $band) * $pace
  if per lt 2.5e-9
    let per = 2.5e-9
  end
  let stop = 4.7 * per + 1.5e-9
  set per = "$&per"
  set stop = "$&stop"
  alterparam code = $band
  alterparam period = $per
  set points = ( -0.3 0 0.3 )
  set longest = 25p
  if $band = 0 | $band = 10 | $band = 21 | $band = 31
    set points = ( -0.3 -0.25 -0.125 0 0.125 0.25 0.3 )
    set longest = 10p
  end
  foreach point $points
    alterparam vd = $point
    reset
    tran 25p $stop 0 $longest
    meas tran r0 when v(n0)={vdd/2} rise=3 > /dev/null
    meas tran f0 when v(n0)={vdd/2} fall=3 > /dev/null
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
.endc
.end
