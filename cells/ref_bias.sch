v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ref_bias.sch    Constant-gm rppd reference with start-up
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=en}
C {devices/opin.sym} -240 -90 0 0 {name=p4 lab=nref}
C {devices/opin.sym} -240 -60 0 0 {name=p5 lab=pref}
T {core} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=nref}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=nref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
T {nref diode of the bias interface, 10 uA} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 lab=pref}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 lab=nref}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=src}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
T {4x M1, so gm of M1 settles near 1/R1} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=1u l=47.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l9 lab=src}
C {devices/lab_pin.sym} 0 290 0 1 {name=l10 lab=vss}
T {12.3 k at tt gives 10 uA} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 430 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 430 0 0 {name=l12 lab=pref}
C {devices/lab_pin.sym} 20 460 0 1 {name=l13 lab=pref}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 lab=vdd}
T {pref diode of the bias interface, 10 uA} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 lab=pref}
C {devices/lab_pin.sym} 20 630 0 1 {name=l17 lab=nref}
C {devices/lab_pin.sym} 20 600 0 1 {name=l18 lab=vdd}
T {copy of M3 feeding the nref diode} 160 590 0 0 0.2 0.2 {}
T {enable} 860 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l22 lab=vdd}
T {minimum inverter, en is static} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 90 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l23 lab=en_b}
C {devices/lab_pin.sym} 880 90 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 920 120 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 920 90 0 1 {name=l26 lab=vss}
T {minimum inverter, en is static} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l27 lab=nref}
C {devices/lab_pin.sym} 880 260 0 0 {name=l28 lab=en_b}
C {devices/lab_pin.sym} 920 290 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l30 lab=vss}
T {clamps nref to vss while off} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 430 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 880 430 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 920 460 0 1 {name=l33 lab=pref}
C {devices/lab_pin.sym} 920 430 0 1 {name=l34 lab=vdd}
T {clamps pref to vdd while off} 1060 420 0 0 0.2 0.2 {}
T {start-up} 1760 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M9 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l37 lab=kick}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l38 lab=vdd}
T {weak pull-up, 3 to 6 uA once running, kicks within 10 ns} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 90 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l39 lab=kick}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l40 lab=nref}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l42 lab=vss}
T {copy of M1 outpulls M9 once running} 1960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l43 lab=kick}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l44 lab=en_b}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l46 lab=vss}
T {holds kick low while off} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 430 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l47 lab=pref}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l48 lab=kick}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l49 lab=nref}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l50 lab=vss}
T {injects start current, off once nref is up} 1960 420 0 0 0.2 0.2 {}
