v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cmfb.sch    Common-mode loop of the control pair
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -240 -120 0 0 {name=p3 lab=vctrl_p}
C {devices/iopin.sym} -240 -90 0 0 {name=p4 lab=vctrl_n}
C {devices/ipin.sym} -240 -60 0 0 {name=p5 lab=nref}
C {devices/ipin.sym} -240 -30 0 0 {name=p6 lab=vcm}
T {bias} 260 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l2 lab=nref}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 lab=vss}
T {one nref unit, 10 uA} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=M2 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 280 20 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 20 0 1 {name=l8 lab=vdd}
T {10 uA over four units keeps the tails saturated at ss} 420 10 0 0 0.2 0.2 {}
T {mean sensing} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -150 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l19 lab=tail_p}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l22 lab=vdd}
T {2.5 uA tail} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 50 0 1 {name=l23 lab=sense}
C {devices/lab_pin.sym} 900 20 0 0 {name=l24 lab=vctrl_p}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l25 lab=tail_p}
C {devices/lab_pin.sym} 940 20 0 1 {name=l26 lab=tail_p}
T {gate only on vctrl_p, bulk on tail, weak inversion} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 190 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 220 0 1 {name=l27 lab=reference}
C {devices/lab_pin.sym} 900 190 0 0 {name=l28 lab=vcm}
C {devices/lab_pin.sym} 940 160 0 1 {name=l29 lab=tail_p}
C {devices/lab_pin.sym} 940 190 0 1 {name=l30 lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 360 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 390 0 1 {name=l31 lab=tail_n}
C {devices/lab_pin.sym} 900 360 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 940 330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 940 360 0 1 {name=l34 lab=vdd}
T {2.5 uA tail} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 530 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 560 0 1 {name=l35 lab=sense}
C {devices/lab_pin.sym} 900 530 0 0 {name=l36 lab=vctrl_n}
C {devices/lab_pin.sym} 940 500 0 1 {name=l37 lab=tail_n}
C {devices/lab_pin.sym} 940 530 0 1 {name=l38 lab=tail_n}
T {second pair, sense currents add, so the mean is held at any Vdiff} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 730 0 1 {name=l39 lab=reference}
C {devices/lab_pin.sym} 900 700 0 0 {name=l40 lab=vcm}
C {devices/lab_pin.sym} 940 670 0 1 {name=l41 lab=tail_n}
C {devices/lab_pin.sym} 940 700 0 1 {name=l42 lab=tail_n}
T {injection} 1500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -150 0 0 {name=M11 l=8u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l43 lab=sense}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l44 lab=sense}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l46 lab=vss}
T {ten units, outputs get one tenth} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 20 0 0 {name=M12 l=8u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l47 lab=reference}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l48 lab=reference}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=M13 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l51 lab=source_bias}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l52 lab=sense}
C {devices/lab_pin.sym} 1560 220 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 360 0 0 {name=M14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l55 lab=source_bias}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l56 lab=source_bias}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 530 0 0 {name=M15 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l59 lab=vctrl_p}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l60 lab=source_bias}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l62 lab=vdd}
T {0.25 uA in, falls as the mean rises} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 700 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 730 0 1 {name=l63 lab=vctrl_n}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l64 lab=source_bias}
C {devices/lab_pin.sym} 1560 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1560 700 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 870 0 0 {name=M17 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 840 0 1 {name=l67 lab=vctrl_p}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l68 lab=reference}
C {devices/lab_pin.sym} 1560 900 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l70 lab=vss}
T {0.25 uA out, long and wide for low DIBL and 40 mV margin at 0.2 V (ss)} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1040 0 0 {name=M18 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1010 0 1 {name=l71 lab=vctrl_n}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l72 lab=reference}
C {devices/lab_pin.sym} 1560 1070 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1560 1040 0 1 {name=l74 lab=vss}
