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
C {devices/ipin.sym} -240 0 0 0 {name=p7 lab=preset}
T {bias} 260 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l2 lab=nref}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 lab=vss}
T {one nref unit, 10 uA} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=M2 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 20 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 50 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 320 20 0 1 {name=l8 lab=vdd}
T {2.5 uA a unit} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 190 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 160 0 1 {name=l9 lab=cas_bias}
C {devices/lab_pin.sym} 280 190 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 320 220 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 190 0 1 {name=l12 lab=vss}
T {10 uA through R5 and M4} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=R5 w=0.5u l=48.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 300 390 0 1 {name=l14 lab=cas_top}
T {25 k, the output mirrors keep 0.25 V} 420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=M4 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 500 0 1 {name=l15 lab=cas_top}
C {devices/lab_pin.sym} 280 530 0 0 {name=l16 lab=cas_bias}
C {devices/lab_pin.sym} 320 560 0 1 {name=l17 lab=cas_bias}
C {devices/lab_pin.sym} 320 530 0 1 {name=l18 lab=cas_top}
T {20 cascode units at 0.5 uA, so M27 and M28 sources sit at cas_top} 420 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M19 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 700 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 320 730 0 1 {name=l21 lab=sink_bias}
C {devices/lab_pin.sym} 320 700 0 1 {name=l22 lab=vdd}
T {one pbias unit, 2.5 uA into eight diodes, so sink_bias settles in about 100 ns} 420 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 870 0 0 {name=M20 l=8u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 840 0 1 {name=l23 lab=sink_bias}
C {devices/lab_pin.sym} 280 870 0 0 {name=l24 lab=sink_bias}
C {devices/lab_pin.sym} 320 900 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 870 0 1 {name=l26 lab=vss}
T {mean sensing} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -150 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l29 lab=tail_pa}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l30 lab=vdd}
T {1.25 uA tails, four alike} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 900 20 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 940 50 0 1 {name=l33 lab=tail_pb}
C {devices/lab_pin.sym} 940 20 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 190 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 1 {name=l35 lab=tail_pa}
C {devices/lab_pin.sym} 900 190 0 0 {name=l36 lab=vctrl_p}
C {devices/lab_pin.sym} 940 220 0 1 {name=l37 lab=pi}
C {devices/lab_pin.sym} 940 190 0 1 {name=l38 lab=tail_pa}
T {gate only on vctrl_p, bulk on its tail} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 360 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l39 lab=tail_pb}
C {devices/lab_pin.sym} 900 360 0 0 {name=l40 lab=vcm}
C {devices/lab_pin.sym} 940 390 0 1 {name=l41 lab=reference}
C {devices/lab_pin.sym} 940 360 0 1 {name=l42 lab=tail_pb}
C {sg13g2_pr/rppd.sym} 920 530 0 0 {name=R1 w=0.5u l=207u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 500 0 1 {name=l43 lab=tail_pa}
C {devices/lab_pin.sym} 920 560 0 1 {name=l44 lab=tail_pb}
T {106 k, linear to +-0.2 V, so the mean is held at the start level} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 900 700 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 940 730 0 1 {name=l47 lab=tail_na}
C {devices/lab_pin.sym} 940 700 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 870 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 840 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 900 870 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 940 900 0 1 {name=l51 lab=tail_nb}
C {devices/lab_pin.sym} 940 870 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1040 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 0 1 {name=l53 lab=tail_na}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l54 lab=vctrl_n}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l55 lab=pi}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l56 lab=tail_na}
T {second pair, sense currents add in pi} 1040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1210 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1180 0 1 {name=l57 lab=tail_nb}
C {devices/lab_pin.sym} 900 1210 0 0 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 940 1240 0 1 {name=l59 lab=reference}
C {devices/lab_pin.sym} 940 1210 0 1 {name=l60 lab=tail_nb}
C {sg13g2_pr/rppd.sym} 920 1380 0 0 {name=R2 w=0.5u l=207u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l61 lab=tail_na}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l62 lab=tail_nb}
T {integrator} 1500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -150 0 0 {name=M12 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l63 lab=reference}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l64 lab=reference}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l66 lab=vss}
T {4 um long, so the reference settles within 100 ns of en} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 20 0 0 {name=M16 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l67 lab=pi}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l68 lab=reference}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l70 lab=vss}
T {reference current out of pi} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 190 0 0 {name=R3 w=0.5u l=226.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l71 lab=pi}
C {devices/lab_pin.sym} 1540 220 0 1 {name=l72 lab=zero}
T {116 k, proportional gain 30 uS a side} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 360 0 0 {name=C1 model=cap_cmim w=25.2u l=25.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 330 0 1 {name=l73 lab=zero}
C {devices/lab_pin.sym} 1540 390 0 1 {name=l74 lab=vss}
T {0.95 pF, integral zero near 1.4 MHz} 1660 350 0 0 0.2 0.2 {}
T {injection} 2120 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -150 0 0 {name=M17 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l75 lab=drive}
C {devices/lab_pin.sym} 2140 -150 0 0 {name=l76 lab=pi}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l77 lab=drive_s}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l78 lab=vss}
T {weak inversion, so pi rests near the reference diode and M16 matches M12} 2280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 20 0 0 {name=R4 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 -10 0 1 {name=l79 lab=drive_s}
C {devices/lab_pin.sym} 2160 50 0 1 {name=l80 lab=vss}
T {10 k degeneration} 2280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 190 0 0 {name=M18 l=4u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2140 190 0 0 {name=l82 lab=drive}
C {devices/lab_pin.sym} 2180 220 0 1 {name=l83 lab=drive}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l84 lab=vdd}
T {ten units, each output gets one tenth, so the held point stays near pi at rest} 2280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 360 0 0 {name=M23 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l86 lab=drive}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l87 lab=out_pm}
C {devices/lab_pin.sym} 2180 360 0 1 {name=l88 lab=vdd}
T {0.25 uA into vctrl_p at rest} 2280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 530 0 0 {name=M24 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2140 530 0 0 {name=l90 lab=drive}
C {devices/lab_pin.sym} 2180 560 0 1 {name=l91 lab=out_nm}
C {devices/lab_pin.sym} 2180 530 0 1 {name=l92 lab=vdd}
T {0.25 uA into vctrl_n at rest} 2280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 700 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l93 lab=out_pm}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l94 lab=cas_bias}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l95 lab=vctrl_p}
C {devices/lab_pin.sym} 2180 700 0 1 {name=l96 lab=out_pm}
T {cascode, so the sides stay matched at any Vdiff} 2280 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 870 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 840 0 1 {name=l97 lab=out_nm}
C {devices/lab_pin.sym} 2140 870 0 0 {name=l98 lab=cas_bias}
C {devices/lab_pin.sym} 2180 900 0 1 {name=l99 lab=vctrl_n}
C {devices/lab_pin.sym} 2180 870 0 1 {name=l100 lab=out_nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1040 0 0 {name=M25 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1010 0 1 {name=l101 lab=vctrl_p}
C {devices/lab_pin.sym} 2140 1040 0 0 {name=l102 lab=sink_bias}
C {devices/lab_pin.sym} 2180 1070 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2180 1040 0 1 {name=l104 lab=vss}
T {0.3 uA out of vctrl_p, one diode unit, L = 8 um for matching and a fast sink_bias} 2280 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1210 0 0 {name=M26 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1180 0 1 {name=l105 lab=vctrl_n}
C {devices/lab_pin.sym} 2140 1210 0 0 {name=l106 lab=sink_bias}
C {devices/lab_pin.sym} 2180 1240 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2180 1210 0 1 {name=l108 lab=vss}
T {preset} 2740 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -150 0 0 {name=M29 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 -180 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2760 -150 0 0 {name=l110 lab=pbias}
C {devices/lab_pin.sym} 2800 -120 0 1 {name=l111 lab=rest}
C {devices/lab_pin.sym} 2800 -150 0 1 {name=l112 lab=vdd}
T {1.25 uA into a copy of M17 and R4, so each side gets 0.25 uA at rest} 2900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 20 0 0 {name=M30 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 -10 0 1 {name=l113 lab=rest}
C {devices/lab_pin.sym} 2760 20 0 0 {name=l114 lab=rest}
C {devices/lab_pin.sym} 2800 50 0 1 {name=l115 lab=rest_s}
C {devices/lab_pin.sym} 2800 20 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 2780 190 0 0 {name=R6 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2780 160 0 1 {name=l117 lab=rest_s}
C {devices/lab_pin.sym} 2780 220 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 360 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l119 lab=pi}
C {devices/lab_pin.sym} 2760 360 0 0 {name=l120 lab=preset}
C {devices/lab_pin.sym} 2800 390 0 1 {name=l121 lab=rest}
C {devices/lab_pin.sym} 2800 360 0 1 {name=l122 lab=vss}
T {holds the integrator at its rest level in preset} 2900 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 530 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 500 0 1 {name=l123 lab=zero}
C {devices/lab_pin.sym} 2760 530 0 0 {name=l124 lab=preset}
C {devices/lab_pin.sym} 2800 560 0 1 {name=l125 lab=rest}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l126 lab=vss}
