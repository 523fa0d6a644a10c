* ---------------------------------------------------------------------------
* vcdl.spice    Four-stage delay line with its bias
* ---------------------------------------------------------------------------

.subckt vcdl vdd vss nref vctrl_p vctrl_n band[4] band[3] band[2] band[1] band[0]
+ in n1 n2 n3 n4

* bias
xbias vdd vss vctrl_p vctrl_n nref vbp vbn vcdl_bias

* stages
xs1 vdd vss in n1 vbp vbn a1 b1 vcdl_stage
xs2 vdd vss n1 n2 vbp vbn a2 b2 vcdl_stage
xs3 vdd vss n2 n3 vbp vbn a3 b3 vcdl_stage
xs4 vdd vss n3 n4 vbp vbn a4 b4 vcdl_stage

* stage 4 sees the input of a fifth stage, as every other stage does
xs5 vdd vss n4 n5 vbp vbn a5 b5 vcdl_stage

* band loads, one on each starved node, the dummy stage's too
xl1a vdd vss a1 band[4] band[3] band[2] band[1] band[0] band_load
xl1b vdd vss b1 band[4] band[3] band[2] band[1] band[0] band_load
xl2a vdd vss a2 band[4] band[3] band[2] band[1] band[0] band_load
xl2b vdd vss b2 band[4] band[3] band[2] band[1] band[0] band_load
xl3a vdd vss a3 band[4] band[3] band[2] band[1] band[0] band_load
xl3b vdd vss b3 band[4] band[3] band[2] band[1] band[0] band_load
xl4a vdd vss a4 band[4] band[3] band[2] band[1] band[0] band_load
xl4b vdd vss b4 band[4] band[3] band[2] band[1] band[0] band_load
xl5a vdd vss a5 band[4] band[3] band[2] band[1] band[0] band_load
xl5b vdd vss b5 band[4] band[3] band[2] band[1] band[0] band_load

.ends vcdl
