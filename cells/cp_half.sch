v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cp_half.sch    One single-ended charge pump half
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=inc}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=inc_b}
C {devices/ipin.sym} -240 -60 0 0 {name=p5 lab=dec}
C {devices/ipin.sym} -240 -30 0 0 {name=p6 lab=dec_b}
C {devices/ipin.sym} -240 0 0 0 {name=p7 lab=nref}
C {devices/ipin.sym} -240 30 0 0 {name=p8 lab=pref}
C {devices/ipin.sym} -240 60 0 0 {name=p9 lab=preset}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1300 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1270 0 1 {name=lpi1 lab=vdd}
C {devices/lab_pin.sym} -620 1300 0 0 {name=lpi2 lab=preset}
C {devices/lab_pin.sym} -580 1330 0 1 {name=lpi3 lab=preset_b}
C {devices/lab_pin.sym} -580 1300 0 1 {name=lpi4 lab=vdd}
T {local preset inverter, a static level} -510 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1400 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1370 0 1 {name=lni1 lab=preset_b}
C {devices/lab_pin.sym} -620 1400 0 0 {name=lni2 lab=preset}
C {devices/lab_pin.sym} -580 1430 0 1 {name=lni3 lab=vss}
C {devices/lab_pin.sym} -580 1400 0 1 {name=lni4 lab=vss}
T {half the PMOS width} -510 1390 0 0 0.2 0.2 {}
C {devices/ipin.sym} -240 120 0 0 {name=p11 lab=hold}
C {devices/opin.sym} -240 150 0 0 {name=p12 lab=out}
T {source} 260 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M1 l=2u w=8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l1 lab=src}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 lab=vdd}
T {7 units at half the diode density, 50 mV above vdss at ss and out = 0.5 V} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l5 lab=src_on}
C {devices/lab_pin.sym} 280 20 0 0 {name=l6 lab=inc_b}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l7 lab=src}
C {devices/lab_pin.sym} 320 20 0 1 {name=l8 lab=src}
T {steers Icp to out, bulk on src keeps src 0.1 V lower} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 190 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 280 190 0 0 {name=l10 lab=preset}
C {devices/lab_pin.sym} 320 160 0 1 {name=l11 lab=src_on}
C {devices/lab_pin.sym} 320 190 0 1 {name=l12 lab=src}
T {opens the out path in preset, cascodes M1 up to out = 0.43 V} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 1 {name=l13 lab=src_off}
C {devices/lab_pin.sym} 280 360 0 0 {name=l14 lab=inc}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 lab=src}
C {devices/lab_pin.sym} 320 360 0 1 {name=l16 lab=src}
T {steers Icp to the dump} 420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 560 0 1 {name=l17 lab=dump}
C {devices/lab_pin.sym} 280 530 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l19 lab=src_off}
C {devices/lab_pin.sym} 320 530 0 1 {name=l20 lab=src}
T {always on, copy of M3 so src does not move between paths} 420 520 0 0 0.2 0.2 {}
T {sink and bias} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -150 0 0 {name=M6 l=2u w=2u ng=1 m=91 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l21 lab=snk}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 940 -120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l24 lab=vss}
T {91:32 on the diode, trimmed for equal source and sink charge in 120 ps pulses} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 900 20 0 0 {name=l26 lab=snk_on}
C {devices/lab_pin.sym} 940 50 0 1 {name=l27 lab=snk}
C {devices/lab_pin.sym} 940 20 0 1 {name=l28 lab=vss}
T {3u balances switch charge against sink DIBL across the window} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 190 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 1 {name=l29 lab=dump}
C {devices/lab_pin.sym} 900 190 0 0 {name=l30 lab=snk_off}
C {devices/lab_pin.sym} 940 220 0 1 {name=l31 lab=snk}
C {devices/lab_pin.sym} 940 190 0 1 {name=l32 lab=vss}
T {copy of M7 on the dump side} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 360 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 900 360 0 0 {name=l34 lab=nref}
C {devices/lab_pin.sym} 940 390 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 940 360 0 1 {name=l36 lab=vss}
T {one nref unit, 10 uA} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 530 0 0 {name=M10 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 560 0 1 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 900 530 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 940 500 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 940 530 0 1 {name=l40 lab=vdd}
T {local PMOS diode, two units for low vdss in M1} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=M11 l=2u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 730 0 1 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 900 700 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 940 670 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 940 700 0 1 {name=l44 lab=vdd}
T {10 uA into the sink diode} 1040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 870 0 0 {name=M12 l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 840 0 1 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 900 870 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 940 900 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 940 870 0 1 {name=l48 lab=vss}
T {weak inversion, M6 keeps 30 mV above vdss at out = 0.2 V (ss)} 1040 860 0 0 0.2 0.2 {}
T {sink switch gates} 1500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -150 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l49 lab=nor_mid}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l50 lab=preset}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l52 lab=vdd}
T {snk_on = dec and not preset} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 20 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l53 lab=snk_on}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l54 lab=dec_b}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l55 lab=nor_mid}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l56 lab=vdd}
T {wide stack, snk_on reaches vdd within a 100 ps pulse at ss} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l57 lab=snk_on}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l58 lab=dec_b}
C {devices/lab_pin.sym} 1560 220 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l61 lab=snk_on}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l62 lab=preset}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 530 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l65 lab=snk_off}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l66 lab=dec}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l68 lab=vdd}
T {snk_off = not (dec and not preset)} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 700 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 730 0 1 {name=l69 lab=snk_off}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l70 lab=preset_b}
C {devices/lab_pin.sym} 1560 670 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1560 700 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 870 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 840 0 1 {name=l73 lab=snk_off}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l74 lab=dec}
C {devices/lab_pin.sym} 1560 900 0 1 {name=l75 lab=nand_mid}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l76 lab=vss}
T {series pair as strong as M15, so both gates fall alike} 1660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1040 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1010 0 1 {name=l77 lab=nand_mid}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l78 lab=preset_b}
C {devices/lab_pin.sym} 1560 1070 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1560 1040 0 1 {name=l80 lab=vss}
T {preset} 2120 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -150 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 2140 -150 0 0 {name=l82 lab=preset}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l83 lab=hold}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l84 lab=vss}
T {holds out at the preset level, about 13 ns with 0.9 pF} 2280 -160 0 0 0.2 0.2 {}
T {dump buffer} 2740 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -150 0 0 {name=M22 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 -120 0 1 {name=l87 lab=tail}
C {devices/lab_pin.sym} 2760 -150 0 0 {name=l88 lab=pref}
C {devices/lab_pin.sym} 2800 -180 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2800 -150 0 1 {name=l90 lab=vdd}
T {10 uA tail from pref} 2900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 20 0 0 {name=M23 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 50 0 1 {name=l91 lab=stage1}
C {devices/lab_pin.sym} 2760 20 0 0 {name=l92 lab=out}
C {devices/lab_pin.sym} 2800 -10 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 2800 20 0 1 {name=l94 lab=tail}
T {wide pair in weak inversion for a low Vsg under the tail} 2900 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 190 0 0 {name=M24 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 220 0 1 {name=l95 lab=mirror}
C {devices/lab_pin.sym} 2760 190 0 0 {name=l96 lab=dump}
C {devices/lab_pin.sym} 2800 160 0 1 {name=l97 lab=tail}
C {devices/lab_pin.sym} 2800 190 0 1 {name=l98 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 360 0 0 {name=M25 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l99 lab=mirror}
C {devices/lab_pin.sym} 2760 360 0 0 {name=l100 lab=mirror}
C {devices/lab_pin.sym} 2800 390 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2800 360 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 530 0 0 {name=M26 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 500 0 1 {name=l103 lab=stage1}
C {devices/lab_pin.sym} 2760 530 0 0 {name=l104 lab=mirror}
C {devices/lab_pin.sym} 2800 560 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 700 0 0 {name=M27 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 670 0 1 {name=l107 lab=dump}
C {devices/lab_pin.sym} 2760 700 0 0 {name=l108 lab=stage1}
C {devices/lab_pin.sym} 2800 730 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2800 700 0 1 {name=l110 lab=vss}
T {same density as M25, so stage1 rests at the mirror level} 2900 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 870 0 0 {name=M28 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 900 0 1 {name=l111 lab=dump}
C {devices/lab_pin.sym} 2760 870 0 0 {name=l112 lab=pref}
C {devices/lab_pin.sym} 2800 840 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2800 870 0 1 {name=l114 lab=vdd}
T {10 uA pull-up, M27 sinks the rest} 2900 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2780 1040 0 0 {name=R2 w=0.5u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2780 1010 0 1 {name=l115 lab=stage1}
C {devices/lab_pin.sym} 2780 1070 0 1 {name=l116 lab=zero}
T {27 k nulling resistor} 2900 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2780 1210 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1180 0 1 {name=l117 lab=zero}
C {devices/lab_pin.sym} 2780 1240 0 1 {name=l118 lab=dump}
T {300 fF Miller cap, no peaking at any corner} 2900 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2780 1380 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1350 0 1 {name=l119 lab=dump}
C {devices/lab_pin.sym} 2780 1410 0 1 {name=l120 lab=vss}
T {200 fF holds the dump during one-sided pulses} 2900 1370 0 0 0.2 0.2 {}
