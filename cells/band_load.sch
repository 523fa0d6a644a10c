v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
band_load.sch    Binary MIM load bank on one starved node
----------------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -240 -240 0 0 {name=p3 lab=load}
C {devices/ipin.sym} -240 -210 0 0 {name=p4 lab=band[4:0]}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C0 model=cap_cmim w=1.59u l=1.59u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l5 lab=load}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l6 lab=bot0}
T {3.8 fF, sets the band step, first step under 10%} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=bot0}
C {devices/lab_pin.sym} -20 60 0 0 {name=l8 lab=band[0]}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l10 lab=vss}
T {RC 3 ps, small junction when off} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C1 model=cap_cmim w=2.24u l=2.24u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l11 lab=load}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l12 lab=bot1}
T {7.5 fF} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=bot1}
C {devices/lab_pin.sym} 580 60 0 0 {name=l14 lab=band[1]}
C {devices/lab_pin.sym} 620 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 lab=vss}
T {scaled with its capacitor} 690 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=C2 model=cap_cmim w=3.16u l=3.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l17 lab=load}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l18 lab=bot2}
T {15 fF} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=bot2}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l20 lab=band[2]}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l22 lab=vss}
T {scaled with its capacitor} 1290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C3 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l23 lab=load}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l24 lab=bot3}
T {30 fF} 1890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=bot3}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l26 lab=band[3]}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l28 lab=vss}
T {scaled with its capacitor} 1890 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=C4 model=cap_cmim w=6.33u l=6.33u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -130 0 1 {name=l29 lab=load}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l30 lab=bot4}
T {60 fF, widest span that leaves band 0 fast at ss 125 C} 2490 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l31 lab=bot4}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l32 lab=band[4]}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2420 60 0 1 {name=l34 lab=vss}
T {Ron about 400 ohm, RC under 25 ps} 2490 50 0 0 0.2 0.2 {}
