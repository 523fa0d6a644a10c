* gemlin line bench: band search and centre
* ---------------------------------------------------------------------------
* line_search.sp    Band for 500 MHz and its centre, for the other line decks
* ---------------------------------------------------------------------------

* The models, the cells and the line itself are included by the line bench's
* driver (gemlin.line_bench), which runs this deck first and hands the band,
* its centre and the mismatch flag to the lock and sweep decks, so that the
* search runs once a corner.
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
* vectors of the old one are out of reach. The second fall is timed at a
* 16 ns period: with 8 ns the floating plates of the band capacitors have
* less time to settle, band 9 read 16 ps longer at tt_27C_1v20 and the
* search fell to band 8.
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

* ---------------------------------------------------------------------------
* Centre of the band: the line at Vdiff = 0, 500 MHz edges
* ---------------------------------------------------------------------------
* Each reference edge is paired with the first tap4 edge half a period after
* it, as the detector pairs them once released.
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
let centre = ((q8 - r8) + (q9 - r9) + (q10 - r10)) / 3
let centre_ps = centre * 1e12
echo "centre_ps = $&centre_ps"

.endc
.end
