* ---------------------------------------------------------------------------
* dll_core.spice    Closed DLL loop: line, taps, detector, pumps
* ---------------------------------------------------------------------------

.subckt dll_core vdd vss nref pref ref preset start band[4] band[3] band[2]
+ band[1] band[0] tap1 tap2 tap3 tap4 rref sclk aux vctrl_p vctrl_n

* reference receiver and line
xin vdd vss ref n0 aux in_buf
xline vdd vss nref vctrl_p vctrl_n band[4] band[3] band[2] band[1] band[0]
+ n0 n1 n2 n3 n4 vcdl

* tap buffers, the replica and the sampler clock
xt1 vdd vss n1 tap1 tap_buf
xt2 vdd vss n2 tap2 tap_buf
xt3 vdd vss n3 tap3 tap_buf
xt4 vdd vss n4 tap4 tap_buf
xtr vdd vss n0 rref tap_buf
xtc vdd vss aux sclk tap_buf

* equal loads: the replica carries a dummy ADC switch, and taps 1 to 3 the
* detector's input inverter as a dummy
xsr vdd vss rref vss hold_r sample_load
xd1 vdd vss tap1 vss tap_dummy
xd2 vdd vss tap2 vss tap_dummy
xd3 vdd vss tap3 vss tap_dummy
xdr vdd vss vss rref tap_dummy
xdc vdd vss sclk vss tap_dummy

* detector and its release; the release is clocked by the receiver's second
* output, not inverted, whose falling edge lies halfway between sampling edges
xrel vdd vss preset aux pd_rst pd_release
xpd vdd vss rref tap4 pd_rst up up_b dn dn_b pd_dyn

* crossed pumps: up shortens the line
xcpp vdd vss dn dn_b up up_b nref pref preset hold_p vcm vctrl_p cp_half
xcpn vdd vss up up_b dn dn_b nref pref preset hold_n vcm vctrl_n cp_half
xcm vdd vss vctrl_p vctrl_n vctrl_p vctrl_n nref vcm cmfb

* preset levels: vcm, or the start level with start high
xlev vdd vss start vcm hold_p hold_n preset_level

* loop capacitors, 0.9 pF each
xcp vctrl_p vss cap_cmim w=24.5u l=24.5u
xcn vctrl_n vss cap_cmim w=24.5u l=24.5u

* estimated wire loads
cw_n0 n0 vss 4f
cw_tap1 tap1 vss 6f
cw_tap2 tap2 vss 6f
cw_tap3 tap3 vss 6f
cw_tap4 tap4 vss 6f
cw_rref rref vss 6f
cw_up up vss 3f
cw_dn dn vss 3f
cw_upb up_b vss 3f
cw_dnb dn_b vss 3f

.ends dll_core
