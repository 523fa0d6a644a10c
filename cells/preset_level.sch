v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
preset_level.sch    Preset levels of the control pair
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=start}
C {devices/opin.sym} -240 -90 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -240 -60 0 0 {name=p5 lab=hold_p}
C {devices/opin.sym} -240 -30 0 0 {name=p6 lab=hold_n}
T {divider} 260 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=R1 w=1u l=132.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l2 lab=level_hi}
T {34.1 k, 20 uA at 1.2 V} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 20 0 0 {name=R2 w=1u l=28.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l3 lab=level_hi}
C {devices/lab_pin.sym} 300 50 0 1 {name=l4 lab=vcm}
T {7.5 k, half the start level} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 190 0 0 {name=R3 w=1u l=28.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 160 0 1 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 300 220 0 1 {name=l6 lab=level_lo}
T {7.5 k, matches R2} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=R4 w=1u l=42.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l7 lab=level_lo}
C {devices/lab_pin.sym} 300 390 0 1 {name=l8 lab=vss}
T {10.9 k, vcm = 0.35 V at 1.14 V, start Vdiff = -0.30 V at 1.2 V} 420 350 0 0 0.2 0.2 {}
T {start select} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l10 lab=start}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l11 lab=start_b}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l12 lab=vdd}
T {local inverter, a static level} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l13 lab=start_b}
C {devices/lab_pin.sym} 900 20 0 0 {name=l14 lab=start}
C {devices/lab_pin.sym} 940 50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 940 20 0 1 {name=l16 lab=vss}
T {half the PMOS width} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 190 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 1 {name=l17 lab=hold_p}
C {devices/lab_pin.sym} 900 190 0 0 {name=l18 lab=start_b}
C {devices/lab_pin.sym} 940 220 0 1 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 940 190 0 1 {name=l20 lab=vss}
T {start low: Vctrl+ held at vcm} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 360 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l21 lab=hold_p}
C {devices/lab_pin.sym} 900 360 0 0 {name=l22 lab=start}
C {devices/lab_pin.sym} 940 390 0 1 {name=l23 lab=level_lo}
C {devices/lab_pin.sym} 940 360 0 1 {name=l24 lab=vss}
T {start high: Vctrl+ held 0.15 V below vcm} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 530 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 500 0 1 {name=l25 lab=hold_n}
C {devices/lab_pin.sym} 900 530 0 0 {name=l26 lab=start_b}
C {devices/lab_pin.sym} 940 560 0 1 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 940 530 0 1 {name=l28 lab=vss}
T {copy of M3} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 1 {name=l29 lab=hold_n}
C {devices/lab_pin.sym} 900 700 0 0 {name=l30 lab=start}
C {devices/lab_pin.sym} 940 730 0 1 {name=l31 lab=level_hi}
C {devices/lab_pin.sym} 940 700 0 1 {name=l32 lab=vss}
T {wide enough to pass 0.5 V at ss -40 C, 1.14 V} 1040 690 0 0 0.2 0.2 {}
