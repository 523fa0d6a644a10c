v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vcdl_stage.sch    Current-starved delay stage with output buffer
----------------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -240 0 0 {name=p3 lab=in}
C {devices/opin.sym} -240 -210 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -240 -180 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -240 -150 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -240 -120 0 0 {name=p7 lab=load1}
C {devices/iopin.sym} -240 -90 0 0 {name=p8 lab=load2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=s1p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
T {starving source, Vov 0.2 V at 120 uA, W*L 12 um2 for matching} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=s1p}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=load1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=vdd}
T {switch, wide so its drop leaves MPS1 saturated at the largest Icp} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=load1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=s1n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {switch, half the PMOS width} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNS1 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l21 lab=s1n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l24 lab=vss}
T {starving sink, Vov 0.25 V at 120 uA, W*L 12 um2} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPS2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l27 lab=s2p}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=vdd}
T {as MPS1} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 lab=s2p}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=load1}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l31 lab=load2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=vdd}
T {wide and short: strong on a slow ramp, W*L 1.17 um2} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=load2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=load1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=s2n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=vss}
T {wide and short: strong on a slow ramp, W*L 0.78 um2} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNS2 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l37 lab=s2n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 620 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l40 lab=vss}
T {as MNS1} 690 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP3 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l42 lab=load2}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l43 lab=mid}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l44 lab=vdd}
T {copy of MP2 so both ramp receivers switch at one threshold} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 lab=mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=load2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 lab=vss}
T {copy of MN2} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l50 lab=mid}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l52 lab=vdd}
T {drives the next stage and one tap buffer; strong, since its delay does not scale with Icp} 1890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l54 lab=mid}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 lab=vss}
T {half the PMOS width for equal edges} 1890 -10 0 0 0.2 0.2 {}
