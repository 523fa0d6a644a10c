* ---------------------------------------------------------------------------
* gemlin_dll.spice    Gemlin analog top
* ---------------------------------------------------------------------------

.subckt gemlin_dll vdd vss ref tap1 tap2 tap3 tap4 band[4] band[3] band[2]
+ band[1] band[0] preset start en s1 s2 s3 s4 win_hi win_lo ref_ok near

xref vdd vss en nref pref ref_bias
xcore vdd vss nref pref ref preset start band[4] band[3] band[2]
+ band[1] band[0] tap1 tap2 tap3 tap4 rref sclk aux vctrl_p vctrl_n dll_core
xsmp vdd vss sclk tap1 tap2 tap3 tap4 s1 s2 s3 s4 near tap_sampler
xwin vdd vss vctrl_p vctrl_n nref win_hi win_lo ctrl_window
xdet vdd vss aux ref_ok ref_detect

.ends gemlin_dll
