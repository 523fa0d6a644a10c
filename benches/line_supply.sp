* gemlin line bench: supply sensitivity at the lock point
* ---------------------------------------------------------------------------
* line_supply.sp    Line delay against vdd at the lock point's Vdiff
* ---------------------------------------------------------------------------

* The models, the cells and the line itself are included by the line bench's
* driver (gemlin.line_bench), which runs this deck after the lock deck, sets
* vd to the Vdiff found there and the band to the searched one. The circuit
* is the lock deck's; dvdd moves the supply and the band levels with it.
.param vd=0 code=0 dvdd=0 period=2n vcm=0.35

* supply, reference and control
* Vctrl+- stay put while vdd moves: the figure is the delay change that the
* loop has to correct, so the control is held as the loop holds it at first.
vdd vdd 0 {vdd+dvdd}
xref vdd 0 vdd nref pref ref_bias
vcp vctrl_p 0 {vcm+vd/2}
vcn vctrl_n 0 {vcm-vd/2}

* band code as five levels of the moved supply, as the controller drives them
vb4 b4 0 {(vdd+dvdd)*floor(code/16)}
vb3 b3 0 {(vdd+dvdd)*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {(vdd+dvdd)*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {(vdd+dvdd)*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {(vdd+dvdd)*(code-2*floor(code/2))}

* reference through 50 ohm into the receiver; it comes from off chip, so its
* swing keeps the corner's vdd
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

* the search deck's matched pair, kept so that this deck holds the lock
* deck's circuit device for device
vma ma 0 0.6
vmb mb 0 0.6
xma ma vin 0 0 sg13_lv_nmos w=1u l=0.13u
xmb mb vin 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set noaskquit

* ---------------------------------------------------------------------------
* Band from the search deck
* ---------------------------------------------------------------------------
* The driver replaces this line with the band that the search deck printed.
set code = 0
alterparam code = $code

* ---------------------------------------------------------------------------
* Whole line's delay at vdd - 20 mV and vdd + 20 mV, 500 MHz edges
* ---------------------------------------------------------------------------
* The eighth edges of n0 are timed, about 15 ns in: the first ones are off
* by up to 190 ps while the floating plates of the band capacitors find their
* level. At tt_27C_1v20 the delay moved by under 0.3 ps an edge from the
* sixth edge on, and its change between the two supplies by under 0.3 ps
* from the sixth edge to the thirteenth. Each stage's edge is paired with
* the first one after its input's, as in the sweep deck. The threshold is
* half the moved supply, around which the line's stages switch.
foreach step -0.02 0.02
  alterparam dvdd = $step
  reset
  tran 10p 20n
  let half = v(vdd)[0] / 2
  set half = "$&half"
  meas tran r0 when v(n0)=$half rise=8 > /dev/null
  meas tran f0 when v(n0)=$half fall=8 > /dev/null
  set r0 = "$&r0"
  set f0 = "$&f0"
  meas tran r1 when v(n1)=$half rise=1 td=$r0 > /dev/null
  meas tran f1 when v(n1)=$half fall=1 td=$f0 > /dev/null
  set r1 = "$&r1"
  set f1 = "$&f1"
  meas tran r2 when v(n2)=$half rise=1 td=$r1 > /dev/null
  meas tran f2 when v(n2)=$half fall=1 td=$f1 > /dev/null
  set r2 = "$&r2"
  set f2 = "$&f2"
  meas tran r3 when v(n3)=$half rise=1 td=$r2 > /dev/null
  meas tran f3 when v(n3)=$half fall=1 td=$f2 > /dev/null
  set r3 = "$&r3"
  set f3 = "$&f3"
  meas tran r4 when v(n4)=$half rise=1 td=$r3 > /dev/null
  meas tran f4 when v(n4)=$half fall=1 td=$f3 > /dev/null
  let delay = ((r4 - r0) + (f4 - f0)) / 2
  * every run starts a new plot, so the delays are kept in shell variables
  if $step lt 0
    set line_low = "$&delay"
  else
    set line_high = "$&delay"
  end
end

* the two supplies lie 40 mV apart; the line bench takes the row's
* magnitude from this signed slope
let supply_slope_ps_mv = ($line_high - $line_low) * 1e12 / 40
echo "supply_slope_ps_mv = $&supply_slope_ps_mv"

.endc
.end
