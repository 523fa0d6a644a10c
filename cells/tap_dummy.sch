v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tap_dummy.sch    Dummy detector and sampler inputs for tap loading
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=inv_in}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=smp_in}
T {detector input inverter} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=inv_in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=r}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {copy of the pd_dyn input inverter} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=r}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=inv_in}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {copy of the pd_dyn input inverter} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 lab=r}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 lab=vdd}
T {gate load of the A precharge device} 80 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=r}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {gate load of the B evaluation device} 80 230 0 0 0.2 0.2 {}
T {sampler data input} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=smp_in}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
T {copy of the tap_sampler data inverter} 80 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 lab=dn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=smp_in}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 lab=vss}
T {copy of the tap_sampler data inverter} 80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 lab=dn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=m}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {master pass gate held open, as at the sampling edge} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 lab=m}
C {devices/lab_pin.sym} -20 700 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 730 0 1 {name=l31 lab=dn}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 lab=vdd}
T {pass gate, PMOS half} 80 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=m}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=mb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=vdd}
T {master latch input load} 80 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l37 lab=mb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=m}
C {devices/lab_pin.sym} 20 930 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l40 lab=vss}
T {master latch input load} 80 890 0 0 0.2 0.2 {}
