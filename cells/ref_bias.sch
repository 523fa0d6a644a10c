v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ref_bias.sch    rppd reference, vdd/4 across R1, with start-up
----------------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -240 0 0 {name=p3 lab=en}
C {devices/opin.sym} -240 -210 0 0 {name=p4 lab=nref}
C {devices/opin.sym} -240 -180 0 0 {name=p5 lab=pref}
T {divider} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {cuts the divider current while off} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=RT w=0.5u l=172u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 60 0 1 {name=l5 lab=top}
C {devices/lab_pin.sym} 0 120 0 1 {name=l6 lab=vx}
T {90 k} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RB w=0.5u l=57.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l7 lab=vx}
C {devices/lab_pin.sym} 0 290 0 1 {name=l8 lab=vss}
T {30 k, vx = vdd/4 with the same rppd as the line bias} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=MSK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=l9 lab=vx}
C {devices/lab_pin.sym} -20 430 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 20 460 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l12 lab=vss}
T {takes back the current that M1 returns into vx} 160 420 0 0 0.2 0.2 {}
T {core} 860 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l13 lab=m1g}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l14 lab=m1g}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l15 lab=vx}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l16 lab=vss}
T {diode on vx} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 90 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l17 lab=pref}
C {devices/lab_pin.sym} 880 90 0 0 {name=l18 lab=m1g}
C {devices/lab_pin.sym} 920 120 0 1 {name=l19 lab=src}
C {devices/lab_pin.sym} 920 90 0 1 {name=l20 lab=vss}
T {matched to M1 at the same current, so src follows vx} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l21 lab=src}
C {devices/lab_pin.sym} 900 290 0 1 {name=l22 lab=vss}
T {31 k gives 10 uA at tt} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 430 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 880 430 0 0 {name=l24 lab=pref}
C {devices/lab_pin.sym} 920 460 0 1 {name=l25 lab=pref}
C {devices/lab_pin.sym} 920 430 0 1 {name=l26 lab=vdd}
T {pref diode of the bias interface, 10 uA} 1060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l28 lab=pref}
C {devices/lab_pin.sym} 920 630 0 1 {name=l29 lab=m1g}
C {devices/lab_pin.sym} 920 600 0 1 {name=l30 lab=vdd}
T {feeds M1} 1060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 770 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 740 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 880 770 0 0 {name=l32 lab=pref}
C {devices/lab_pin.sym} 920 800 0 1 {name=l33 lab=nref}
C {devices/lab_pin.sym} 920 770 0 1 {name=l34 lab=vdd}
T {feeds the nref diode} 1060 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 940 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 910 0 1 {name=l35 lab=nref}
C {devices/lab_pin.sym} 880 940 0 0 {name=l36 lab=nref}
C {devices/lab_pin.sym} 920 970 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 920 940 0 1 {name=l38 lab=vss}
T {nref diode of the bias interface, 10 uA} 1060 930 0 0 0.2 0.2 {}
T {enable} 1760 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l41 lab=en_b}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l42 lab=vdd}
T {minimum inverter, en is static} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 90 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l43 lab=en_b}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l46 lab=vss}
T {minimum inverter, en is static} 1960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l47 lab=nref}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l48 lab=en_b}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l50 lab=vss}
T {clamps nref to vss while off} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 430 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l53 lab=pref}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l54 lab=vdd}
T {clamps pref to vdd while off} 1960 420 0 0 0.2 0.2 {}
T {start-up} 2660 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -80 0 0 {name=M11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -110 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2680 -80 0 0 {name=l56 lab=en_b}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l57 lab=kick}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l58 lab=vdd}
T {weak pull-up} 2860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 90 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l59 lab=kick}
C {devices/lab_pin.sym} 2680 90 0 0 {name=l60 lab=nref}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l62 lab=vss}
T {copy of M6 outpulls M11 once running} 2860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 260 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l63 lab=kick}
C {devices/lab_pin.sym} 2680 260 0 0 {name=l64 lab=en_b}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2720 260 0 1 {name=l66 lab=vss}
T {holds kick low while off} 2860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 430 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l67 lab=pref}
C {devices/lab_pin.sym} 2680 430 0 0 {name=l68 lab=kick}
C {devices/lab_pin.sym} 2720 460 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l70 lab=vss}
T {pulls pref down about 10 uA, so the current does not overshoot} 2860 420 0 0 0.2 0.2 {}
