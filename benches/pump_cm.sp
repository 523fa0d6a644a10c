Gemlin common-mode load bench
* ---------------------------------------------------------------------------
* pump_cm.sp    Held mean and injection imbalance under detector-driven pumps
* ---------------------------------------------------------------------------

.option method=trap

* the shunt of the pump bench, for the same operating points
.option rshunt=1e12

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference, common-mode level and the common-mode probe
* ---------------------------------------------------------------------------

xref vdd 0 vdd nref pref ref_bias
xlevel vdd 0 0 vcm hold_p hold_n preset_level

* common-mode probe, each input half of Vdiff from one swept source
xcmfb_probe vdd 0 cm_probe_p cm_probe_n cm_probe_p cm_probe_n nref vcm cmfb
vcommon common 0 0.35
vhalf_p common cm_probe_p 0
vhalf_n common cm_probe_n 0

* ---------------------------------------------------------------------------
* Detector-driven pumps, outputs held for the load measurement
* ---------------------------------------------------------------------------

* Both inputs come through a receiving inverter and a loaded tap buffer, as
* the replica and tap4 reach pd_dyn in the core, with coincident edges. The
* edges stay flat through the operating point, and the reset falls before
* the first edge of every run.
vref ref_src 0 pulse({vdd} {vdd} 1n 50p 50p 950p 2n)
rref ref_src ref_g 50
xref_p ref_in ref_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xref_n ref_in ref_g 0   0   sg13_lv_nmos w=2u l=0.13u
xbuf_r vdd 0 ref_in ref_pd tap_buf
xload_r vdd 0 ref_pd vin hold_r sample_load
xdum_r vdd 0 0 ref_pd tap_dummy

vfb fb_src 0 pulse({vdd} {vdd} 1n 50p 50p 950p 2n)
rfb fb_src fb_g 50
xfb_p fb_in fb_g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xfb_n fb_in fb_g 0   0   sg13_lv_nmos w=2u l=0.13u
xbuf_f vdd 0 fb_in fb_pd tap_buf
xload_f vdd 0 fb_pd vin hold_f sample_load
xdum_f vdd 0 0 fb_pd tap_dummy
vvin vin 0 0.6

vpd_rst pd_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xpd vdd 0 ref_pd fb_pd pd_rst pd_up pd_up_b pd_dn pd_dn_b pd_dyn
xdet_p vdd 0 pd_dn pd_dn_b pd_up pd_up_b nref pref 0 vcm vcm det_p cp_half
xdet_n vdd 0 pd_up pd_up_b pd_dn pd_dn_b nref pref 0 vcm vcm det_n cp_half
vdet_p det_p 0 0.35
vdet_n det_n 0 0.35
cw_up pd_up 0 3f
cw_dn pd_dn 0 3f
cw_upb pd_up_b 0 3f
cw_dnb pd_dn_b 0 3f

.control
set num_threads=1

* supply and common-mode level at the operating point
op
let supply = v(vdd)
set vdd = $&supply
let vcm_level = v(vcm)
set vcm_level = $&vcm_level

* ---------------------------------------------------------------------------
* Common-mode load of detector-driven pumps
* ---------------------------------------------------------------------------

* The detector sees coincident edges, so both pumps run for its minimum
* pulse every cycle. Their outputs are held at vcm +- Vdiff/2, and the mean
* current over 8 cycles is the load that the common-mode loop must carry.
set vd_1 = 0
set vd_2 = 0.25
set vd_3 = -0.25
set vd_4 = 0.3
set vd_5 = -0.3
alter @vref[pulse] = [ $vdd 0 1n 50p 50p 950p 2n ]
alter @vfb[pulse] = [ $vdd 0 1n 50p 50p 950p 2n ]
set loads = ( )
foreach vd $vd_1 $vd_2 $vd_3 $vd_4 $vd_5
  let side_p = $vcm_level + $vd/2
  let side_n = $vcm_level - $vd/2
  alter vdet_p = $&side_p
  alter vdet_n = $&side_n
  tran 2p 24n 0 10p
  meas tran load_p avg i(vdet_p) from=8n to=24n > /dev/null
  meas tran load_n avg i(vdet_n) from=8n to=24n > /dev/null
  let load = -(load_p + load_n)/2
  set loads = ( $loads $&load )
end

* ---------------------------------------------------------------------------
* Held mean and injection imbalance
* ---------------------------------------------------------------------------

* The common-mode loop settles over microseconds, too long to simulate with
* the detector running. The held mean is where the probe's injection, at
* the same Vdiff, supplies the load measured above. A positive load is current the
* pumps take from the loop capacitors. The injection falls as the mean
* rises, and 14 halvings of +-0.1 V about vcm find the mean within 15 uV.
set cm_error = 0
set imbalance = 0
set index = 0
foreach vd $vd_1 $vd_2 $vd_3 $vd_4 $vd_5
  let index = $index + 1
  set index = $&index
  set need = $loads[$index]
  let shift_p = -$vd/2
  let shift_n = $vd/2
  alter vhalf_p = $&shift_p
  alter vhalf_n = $&shift_n
  let low_cm = $vcm_level - 0.1
  let high_cm = $vcm_level + 0.1
  set low_cm = $&low_cm
  set high_cm = $&high_cm
  repeat 14
    let middle = ($low_cm + $high_cm)/2
    set middle = $&middle
    alter vcommon = $middle
    op
    let inject = -(i(vhalf_p) + i(vhalf_n))/2
    if inject > $need
      set low_cm = $middle
    else
      set high_cm = $middle
    end
    let split = -(i(vhalf_p) - i(vhalf_n))
    set split = $&split
  end
  let error = abs(($low_cm + $high_cm)/2 - $vcm_level)
  if error > $cm_error
    set cm_error = $&error
  end
  let split = abs($split)
  if split > $imbalance
    set imbalance = $&split
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let vcm_mv = $vcm_level*1e3
let cm_load_na = $loads[1]*1e9
let cm_error_mv = $cm_error*1e3
let cmfb_imbalance_na = $imbalance*1e9
echo "vcm_mv = $&vcm_mv"
echo "cm_load_na = $&cm_load_na"
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_imbalance_na = $&cmfb_imbalance_na"
.endc
.end
