v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cmfb.sch    Proportional common-mode loop of the control pair
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}

C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=vctrl_p}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=vctrl_n}
C {devices/opin.sym} -240 -60 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -240 -30 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -240 0 0 0 {name=p7 lab=nref}
C {devices/ipin.sym} -240 30 0 0 {name=p8 lab=vcm}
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
T {25 k, the output cascodes keep 0.25 V} 420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=M4 l=1u w=8u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 500 0 1 {name=l15 lab=cas_top}
C {devices/lab_pin.sym} 280 530 0 0 {name=l16 lab=cas_bias}
C {devices/lab_pin.sym} 320 560 0 1 {name=l17 lab=cas_bias}
C {devices/lab_pin.sym} 320 530 0 1 {name=l18 lab=cas_top}
T {cascode gate level} 420 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M19 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 700 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 320 730 0 1 {name=l21 lab=sink_bias}
C {devices/lab_pin.sym} 320 700 0 1 {name=l22 lab=vdd}
T {one pbias unit into eight sink units, 0.31 uA each} 420 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 870 0 0 {name=M20 l=8u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 840 0 1 {name=l23 lab=sink_bias}
C {devices/lab_pin.sym} 280 870 0 0 {name=l24 lab=sink_bias}
C {devices/lab_pin.sym} 320 900 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 870 0 1 {name=l26 lab=vss}
T {long, so the sinks match and their DIBL stays small} 420 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l29 lab=fold_g}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l30 lab=vdd}
T {2.5 uA into the fold gate stack} 420 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1210 0 0 {name=M12 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l31 lab=fold_g}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l32 lab=fold_g}
C {devices/lab_pin.sym} 320 1240 0 1 {name=l33 lab=fold_ref}
C {devices/lab_pin.sym} 320 1210 0 1 {name=l34 lab=vss}
T {copy of M17 at its current density} 420 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1380 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l35 lab=fold_ref}
C {devices/lab_pin.sym} 280 1380 0 0 {name=l36 lab=fold_ref}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l38 lab=vss}
T {one unit of M14, so fold sits at the sense level} 420 1370 0 0 0.2 0.2 {}
T {sense} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -150 0 0 {name=M5 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l41 lab=tail_pa}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l42 lab=vdd}
T {20 uA tails, four alike} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=M8 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 900 20 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 940 50 0 1 {name=l45 lab=tail_pb}
C {devices/lab_pin.sym} 940 20 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 190 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 1 {name=l47 lab=tail_pa}
C {devices/lab_pin.sym} 900 190 0 0 {name=l48 lab=vctrl_p}
C {devices/lab_pin.sym} 940 220 0 1 {name=l49 lab=sense}
C {devices/lab_pin.sym} 940 190 0 1 {name=l50 lab=tail_pa}
T {short, for a fast sense node} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 360 0 0 {name=M7 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l51 lab=tail_pb}
C {devices/lab_pin.sym} 900 360 0 0 {name=l52 lab=vcm}
C {devices/lab_pin.sym} 940 390 0 1 {name=l53 lab=fold}
C {devices/lab_pin.sym} 940 360 0 1 {name=l54 lab=tail_pb}
C {sg13g2_pr/rppd.sym} 920 530 0 0 {name=R1 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 500 0 1 {name=l55 lab=tail_pa}
C {devices/lab_pin.sym} 920 560 0 1 {name=l56 lab=tail_pb}
T {4.4 k, light, so Kp is about 35 uS a side and the pair stays linear over +-0.15 V} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=M21 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 900 700 0 0 {name=l58 lab=pbias}
C {devices/lab_pin.sym} 940 730 0 1 {name=l59 lab=tail_na}
C {devices/lab_pin.sym} 940 700 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 870 0 0 {name=M22 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 840 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 900 870 0 0 {name=l62 lab=pbias}
C {devices/lab_pin.sym} 940 900 0 1 {name=l63 lab=tail_nb}
C {devices/lab_pin.sym} 940 870 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1040 0 0 {name=M9 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 0 1 {name=l65 lab=tail_na}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l66 lab=vctrl_n}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l67 lab=sense}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l68 lab=tail_na}
T {second pair, the sides add in sense} 1040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1210 0 0 {name=M10 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1180 0 1 {name=l69 lab=tail_nb}
C {devices/lab_pin.sym} 900 1210 0 0 {name=l70 lab=vcm}
C {devices/lab_pin.sym} 940 1240 0 1 {name=l71 lab=fold}
C {devices/lab_pin.sym} 940 1210 0 1 {name=l72 lab=tail_nb}
C {sg13g2_pr/rppd.sym} 920 1380 0 0 {name=R2 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l73 lab=tail_na}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l74 lab=tail_nb}
T {fold} 1500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -150 0 0 {name=M14 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l75 lab=sense}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l76 lab=sense}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l78 lab=vss}
T {takes the control sides, 40 uA} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 20 0 0 {name=M16 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l79 lab=fold}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l80 lab=sense}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l82 lab=vss}
T {their copy out of fold, where the vcm sides enter} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=M15 l=8u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l83 lab=fold}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l84 lab=sink_bias}
C {devices/lab_pin.sym} 1560 220 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l86 lab=vss}
T {three sink units, the drive diode's rest current} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l87 lab=drive}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l88 lab=fold_g}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l89 lab=fold}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l90 lab=vss}
T {folds the error current into the drive diode} 1660 350 0 0 0.2 0.2 {}
T {output} 2120 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -150 0 0 {name=M18 l=0.5u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2140 -150 0 0 {name=l92 lab=drive}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l93 lab=drive}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l94 lab=vdd}
T {small, so the drive pole stays far above crossover} 2280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 20 0 0 {name=M23 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -10 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l96 lab=drive}
C {devices/lab_pin.sym} 2180 50 0 1 {name=l97 lab=out_pm}
C {devices/lab_pin.sym} 2180 20 0 1 {name=l98 lab=vdd}
T {a third of the drive current, equal to a sink at rest} 2280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 190 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2140 190 0 0 {name=l100 lab=drive}
C {devices/lab_pin.sym} 2180 220 0 1 {name=l101 lab=out_nm}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 360 0 0 {name=M27 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l103 lab=out_pm}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l104 lab=cas_bias}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l105 lab=out_p}
C {devices/lab_pin.sym} 2180 360 0 1 {name=l106 lab=out_pm}
T {cascode, so the sides stay matched at any Vdiff} 2280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 530 0 0 {name=M28 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l107 lab=out_nm}
C {devices/lab_pin.sym} 2140 530 0 0 {name=l108 lab=cas_bias}
C {devices/lab_pin.sym} 2180 560 0 1 {name=l109 lab=out_n}
C {devices/lab_pin.sym} 2180 530 0 1 {name=l110 lab=out_nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 700 0 0 {name=M25 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l111 lab=out_p}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l112 lab=sink_bias}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2180 700 0 1 {name=l114 lab=vss}
T {0.31 uA out of each side} 2280 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 870 0 0 {name=M26 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 840 0 1 {name=l115 lab=out_n}
C {devices/lab_pin.sym} 2140 870 0 0 {name=l116 lab=sink_bias}
C {devices/lab_pin.sym} 2180 900 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2180 870 0 1 {name=l118 lab=vss}
