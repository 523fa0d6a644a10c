v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cmfb.sch    Push-pull proportional common-mode loop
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
C {sg13g2_pr/sg13_lv_pmos.sym} 300 190 0 0 {name=M19 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 160 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 190 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 320 220 0 1 {name=l11 lab=sink_bias}
C {devices/lab_pin.sym} 320 190 0 1 {name=l12 lab=vdd}
T {one pbias unit into the fold rest diode} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M20 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l13 lab=sink_bias}
C {devices/lab_pin.sym} 280 360 0 0 {name=l14 lab=sink_bias}
C {devices/lab_pin.sym} 320 390 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 360 0 1 {name=l16 lab=vss}
T {0.31 uA a unit, weak inversion at the fold level} 420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=M11 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 500 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 530 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 320 560 0 1 {name=l19 lab=fold_g}
C {devices/lab_pin.sym} 320 530 0 1 {name=l20 lab=vdd}
T {2.5 uA into the replica stack} 420 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M12 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l21 lab=fold_g}
C {devices/lab_pin.sym} 280 700 0 0 {name=l22 lab=fold_g}
C {devices/lab_pin.sym} 320 730 0 1 {name=l23 lab=fold_ref}
C {devices/lab_pin.sym} 320 700 0 1 {name=l24 lab=vss}
T {copy of M17 at 2.5 uA, the drive current it sets} 420 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 870 0 0 {name=M13 l=4u w=0.6u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 840 0 1 {name=l25 lab=fold_ref}
C {devices/lab_pin.sym} 280 870 0 0 {name=l26 lab=fold_ref}
C {devices/lab_pin.sym} 320 900 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 870 0 1 {name=l28 lab=vss}
T {sink units at 78 nA, fold sits at the sinks' gate level} 420 860 0 0 0.2 0.2 {}
T {sense} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -150 0 0 {name=M5 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l31 lab=tail_pa}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l32 lab=vdd}
T {20 uA tails, four alike} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=M8 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 900 20 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 940 50 0 1 {name=l35 lab=tail_pb}
C {devices/lab_pin.sym} 940 20 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 190 0 0 {name=M6 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 1 {name=l37 lab=tail_pa}
C {devices/lab_pin.sym} 900 190 0 0 {name=l38 lab=vctrl_p}
C {devices/lab_pin.sym} 940 220 0 1 {name=l39 lab=sense}
C {devices/lab_pin.sym} 940 190 0 1 {name=l40 lab=tail_pa}
T {16 um, a low Vsg keeps the tails saturated at ss -40 C} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 360 0 0 {name=M7 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l41 lab=tail_pb}
C {devices/lab_pin.sym} 900 360 0 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 940 390 0 1 {name=l43 lab=vside}
C {devices/lab_pin.sym} 940 360 0 1 {name=l44 lab=tail_pb}
C {sg13g2_pr/rppd.sym} 920 530 0 0 {name=R1 w=0.5u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 500 0 1 {name=l45 lab=tail_pa}
C {devices/lab_pin.sym} 920 560 0 1 {name=l46 lab=tail_pb}
T {0.8 k, light, so the pairs stay linear over +-0.15 V} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=M21 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 900 700 0 0 {name=l48 lab=pbias}
C {devices/lab_pin.sym} 940 730 0 1 {name=l49 lab=tail_na}
C {devices/lab_pin.sym} 940 700 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 870 0 0 {name=M22 l=2u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 840 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 900 870 0 0 {name=l52 lab=pbias}
C {devices/lab_pin.sym} 940 900 0 1 {name=l53 lab=tail_nb}
C {devices/lab_pin.sym} 940 870 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1040 0 0 {name=M9 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 0 1 {name=l55 lab=tail_na}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l56 lab=vctrl_n}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l57 lab=sense}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l58 lab=tail_na}
T {second pair, the sides add in sense} 1040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1210 0 0 {name=M10 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 1180 0 1 {name=l59 lab=tail_nb}
C {devices/lab_pin.sym} 900 1210 0 0 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 940 1240 0 1 {name=l61 lab=vside}
C {devices/lab_pin.sym} 940 1210 0 1 {name=l62 lab=tail_nb}
C {sg13g2_pr/rppd.sym} 920 1380 0 0 {name=R2 w=0.5u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l63 lab=tail_na}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l64 lab=tail_nb}
T {fold} 1500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -150 0 0 {name=M29 l=0.13u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l65 lab=vside}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l67 lab=fold}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l68 lab=vside}
T {cascode, keeps the vcm sides' drains off fold} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 20 0 0 {name=M14 l=0.8u w=2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l69 lab=sense}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l70 lab=sense}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l72 lab=vss}
T {takes the control sides, 40 uA, short for a fast sense node} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=M16 l=0.8u w=2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l73 lab=fold}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l74 lab=sense}
C {devices/lab_pin.sym} 1560 220 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l76 lab=vss}
T {their copy out of fold, saturated at the fold level} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=M15 l=2u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l77 lab=fold}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l78 lab=sink_bias}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l80 lab=vss}
T {3.75 uA, a little above the drive current, centres the mean at ss 125 C} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 530 0 0 {name=M17 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l81 lab=drive}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l82 lab=fold_g}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l83 lab=fold}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l84 lab=vss}
T {error current into the drive diode, fold follows its Vgs} 1660 520 0 0 0.2 0.2 {}
T {output} 2120 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -150 0 0 {name=M18 l=0.25u w=4.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2140 -150 0 0 {name=l86 lab=drive}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l87 lab=drive}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l88 lab=vdd}
T {short and weak, so the drive node stays fast} 2280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 20 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -10 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l90 lab=drive}
C {devices/lab_pin.sym} 2180 50 0 1 {name=l91 lab=out_p}
C {devices/lab_pin.sym} 2180 20 0 1 {name=l92 lab=vdd}
T {sources, about a fifteenth of the drive current} 2280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 190 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2140 190 0 0 {name=l94 lab=drive}
C {devices/lab_pin.sym} 2180 220 0 1 {name=l95 lab=out_n}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 360 0 0 {name=M25 l=4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l97 lab=out_p}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l98 lab=fold}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2180 360 0 1 {name=l100 lab=vss}
T {sinks on fold, their product with M17 set by the replica} 2280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 530 0 0 {name=M26 l=4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l101 lab=out_n}
C {devices/lab_pin.sym} 2140 530 0 0 {name=l102 lab=fold}
C {devices/lab_pin.sym} 2180 560 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2180 530 0 1 {name=l104 lab=vss}
