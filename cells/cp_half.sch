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
C {devices/ipin.sym} -240 90 0 0 {name=p10 lab=hold}
C {devices/ipin.sym} -240 120 0 0 {name=p11 lab=vcm}
C {devices/opin.sym} -240 150 0 0 {name=p12 lab=out}
T {source} 260 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M1 l=2u w=5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=src}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 lab=vdd}
T {35 um against the 32 um diode, 11 uA for a 5 to 15 MHz loop} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=M3 l=0.26u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l5 lab=src}
C {devices/lab_pin.sym} 280 20 0 0 {name=l6 lab=vcasp}
C {devices/lab_pin.sym} 320 50 0 1 {name=l7 lab=csrc}
C {devices/lab_pin.sym} 320 20 0 1 {name=l8 lab=src}
T {cascode, holds M1 at a fixed Vsd for a flat Icp} 420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 190 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 160 0 1 {name=l9 lab=csrc}
C {devices/lab_pin.sym} 280 190 0 0 {name=l10 lab=inc_b}
C {devices/lab_pin.sym} 320 220 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 320 190 0 1 {name=l12 lab=csrc}
T {steers Icp to out} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M38 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 280 360 0 0 {name=l14 lab=src_off}
C {devices/lab_pin.sym} 320 390 0 1 {name=l15 lab=csrc}
C {devices/lab_pin.sym} 320 360 0 1 {name=l16 lab=vss}
T {NMOS half of the out switch, csrc follows out down to 0.2 V} 420 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 530 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 500 0 1 {name=l17 lab=csrc}
C {devices/lab_pin.sym} 280 530 0 0 {name=l18 lab=inc}
C {devices/lab_pin.sym} 320 560 0 1 {name=l19 lab=dump}
C {devices/lab_pin.sym} 320 530 0 1 {name=l20 lab=csrc}
T {steers Icp to the dump} 420 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l21 lab=dump}
C {devices/lab_pin.sym} 280 700 0 0 {name=l22 lab=src_gate}
C {devices/lab_pin.sym} 320 730 0 1 {name=l23 lab=csrc}
C {devices/lab_pin.sym} 320 700 0 1 {name=l24 lab=vss}
T {NMOS half of the dump switch} 420 690 0 0 0.2 0.2 {}
T {cascode bias} 880 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 920 -150 0 0 {name=R1 w=0.5u l=40.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l26 lab=cas_top}
T {30 k, M1 keeps 0.3 V across it} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 20 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l27 lab=cas_top}
C {devices/lab_pin.sym} 900 20 0 0 {name=l28 lab=vcasp}
C {devices/lab_pin.sym} 940 50 0 1 {name=l29 lab=vcasp}
C {devices/lab_pin.sym} 940 20 0 1 {name=l30 lab=cas_top}
T {one M3 unit at 10 uA, so src sits at cas_top} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 190 0 0 {name=M29 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 160 0 1 {name=l31 lab=vcasp}
C {devices/lab_pin.sym} 900 190 0 0 {name=l32 lab=nref}
C {devices/lab_pin.sym} 940 220 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 940 190 0 1 {name=l34 lab=vss}
T {one nref unit, 10 uA} 1040 180 0 0 0.2 0.2 {}
T {sink and bias} 1500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -150 0 0 {name=M6 l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -180 0 1 {name=l35 lab=snk}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 1560 -120 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l38 lab=vss}
T {32:32 on the diode, equal to the source at out = 0.35 V} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 20 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l40 lab=snk_on}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l41 lab=snk}
C {devices/lab_pin.sym} 1560 20 0 1 {name=l42 lab=vss}
T {steers the sink to out} 1660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l43 lab=dump}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l44 lab=snk_off}
C {devices/lab_pin.sym} 1560 220 0 1 {name=l45 lab=snk}
C {devices/lab_pin.sym} 1560 190 0 1 {name=l46 lab=vss}
T {copy of M7 on the dump side} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l47 lab=pbias}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l48 lab=nref}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l50 lab=vss}
T {one nref unit, 10 uA} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 530 0 0 {name=M10 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l52 lab=pbias}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l54 lab=vdd}
T {local PMOS diode, 4 units} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 700 0 0 {name=M11 l=2u w=8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 670 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 1560 730 0 1 {name=l57 lab=nbias}
C {devices/lab_pin.sym} 1560 700 0 1 {name=l58 lab=vdd}
T {7.5 uA into the sink diode, M42 adds 2.5 uA at vcm} 1660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 870 0 0 {name=M12 l=2u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 840 0 1 {name=l59 lab=nbias}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l60 lab=nbias}
C {devices/lab_pin.sym} 1560 900 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l62 lab=vss}
T {weak inversion, M6 keeps 30 mV above vdss at out = 0.2 V (ss)} 1660 860 0 0 0.2 0.2 {}
T {sink slope} 2120 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -150 0 0 {name=M40 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2140 -150 0 0 {name=l64 lab=pbias}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l65 lab=comp_a}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l66 lab=vdd}
T {2.5 uA tail} 2280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 20 0 0 {name=M41 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -10 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l68 lab=pbias}
C {devices/lab_pin.sym} 2180 50 0 1 {name=l69 lab=comp_b}
C {devices/lab_pin.sym} 2180 20 0 1 {name=l70 lab=vdd}
T {2.5 uA tail} 2280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 190 0 0 {name=M42 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l71 lab=comp_a}
C {devices/lab_pin.sym} 2140 190 0 0 {name=l72 lab=out}
C {devices/lab_pin.sym} 2180 220 0 1 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l74 lab=comp_a}
T {less current into the sink diode as out rises} 2280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 360 0 0 {name=M43 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l75 lab=comp_b}
C {devices/lab_pin.sym} 2140 360 0 0 {name=l76 lab=vcm}
C {devices/lab_pin.sym} 2180 390 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2180 360 0 1 {name=l78 lab=comp_b}
C {sg13g2_pr/rppd.sym} 2160 530 0 0 {name=R3 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2160 500 0 1 {name=l79 lab=comp_a}
C {devices/lab_pin.sym} 2160 560 0 1 {name=l80 lab=comp_b}
T {sets the slope that cancels the sink's DIBL} 2280 520 0 0 0.2 0.2 {}
T {sink switch gates} 2740 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -150 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 -180 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2760 -150 0 0 {name=l82 lab=preset}
C {devices/lab_pin.sym} 2800 -120 0 1 {name=l83 lab=nor_mid}
C {devices/lab_pin.sym} 2800 -150 0 1 {name=l84 lab=vdd}
T {snk_on = dec and not preset} 2900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 20 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 -10 0 1 {name=l85 lab=nor_mid}
C {devices/lab_pin.sym} 2760 20 0 0 {name=l86 lab=dec_b}
C {devices/lab_pin.sym} 2800 50 0 1 {name=l87 lab=snk_on}
C {devices/lab_pin.sym} 2800 20 0 1 {name=l88 lab=vdd}
T {wide stack, snk_on reaches vdd within a 100 ps pulse at ss} 2900 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 190 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 160 0 1 {name=l89 lab=snk_on}
C {devices/lab_pin.sym} 2760 190 0 0 {name=l90 lab=dec_b}
C {devices/lab_pin.sym} 2800 220 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2800 190 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 360 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l93 lab=snk_on}
C {devices/lab_pin.sym} 2760 360 0 0 {name=l94 lab=preset}
C {devices/lab_pin.sym} 2800 390 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2800 360 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 530 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 500 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2760 530 0 0 {name=l98 lab=dec}
C {devices/lab_pin.sym} 2800 560 0 1 {name=l99 lab=snk_off}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l100 lab=vdd}
T {snk_off = not (dec and not preset)} 2900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 700 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 670 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2760 700 0 0 {name=l102 lab=preset_b}
C {devices/lab_pin.sym} 2800 730 0 1 {name=l103 lab=snk_off}
C {devices/lab_pin.sym} 2800 700 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 870 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 840 0 1 {name=l105 lab=snk_off}
C {devices/lab_pin.sym} 2760 870 0 0 {name=l106 lab=dec}
C {devices/lab_pin.sym} 2800 900 0 1 {name=l107 lab=nand_mid}
C {devices/lab_pin.sym} 2800 870 0 1 {name=l108 lab=vss}
T {series pair as strong as M15, so both gates fall alike} 2900 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1040 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 1010 0 1 {name=l109 lab=nand_mid}
C {devices/lab_pin.sym} 2760 1040 0 0 {name=l110 lab=preset_b}
C {devices/lab_pin.sym} 2800 1070 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2800 1040 0 1 {name=l112 lab=vss}
T {source switch gates} 3360 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -150 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -180 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3380 -150 0 0 {name=l114 lab=inc}
C {devices/lab_pin.sym} 3420 -120 0 1 {name=l115 lab=src_gate}
C {devices/lab_pin.sym} 3420 -150 0 1 {name=l116 lab=vdd}
T {src_gate = not (inc and not preset)} 3520 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 20 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -10 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 3380 20 0 0 {name=l118 lab=preset_b}
C {devices/lab_pin.sym} 3420 50 0 1 {name=l119 lab=src_gate}
C {devices/lab_pin.sym} 3420 20 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 190 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 160 0 1 {name=l121 lab=src_gate}
C {devices/lab_pin.sym} 3380 190 0 0 {name=l122 lab=inc}
C {devices/lab_pin.sym} 3420 220 0 1 {name=l123 lab=src_mid}
C {devices/lab_pin.sym} 3420 190 0 1 {name=l124 lab=vss}
T {one gate, as on the sink side, so both switches turn alike} 3520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 360 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l125 lab=src_mid}
C {devices/lab_pin.sym} 3380 360 0 0 {name=l126 lab=preset_b}
C {devices/lab_pin.sym} 3420 390 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3420 360 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 530 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 500 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 3380 530 0 0 {name=l130 lab=preset}
C {devices/lab_pin.sym} 3420 560 0 1 {name=l131 lab=off_mid}
C {devices/lab_pin.sym} 3420 530 0 1 {name=l132 lab=vdd}
T {src_off = inc_b or preset} 3520 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 670 0 1 {name=l133 lab=off_mid}
C {devices/lab_pin.sym} 3380 700 0 0 {name=l134 lab=inc_b}
C {devices/lab_pin.sym} 3420 730 0 1 {name=l135 lab=src_off}
C {devices/lab_pin.sym} 3420 700 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 870 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 840 0 1 {name=l137 lab=src_off}
C {devices/lab_pin.sym} 3380 870 0 0 {name=l138 lab=inc_b}
C {devices/lab_pin.sym} 3420 900 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3420 870 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1040 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 1010 0 1 {name=l141 lab=src_off}
C {devices/lab_pin.sym} 3380 1040 0 0 {name=l142 lab=preset}
C {devices/lab_pin.sym} 3420 1070 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3420 1040 0 1 {name=l144 lab=vss}
T {preset} 3980 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -150 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 -180 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 4000 -150 0 0 {name=l146 lab=preset}
C {devices/lab_pin.sym} 4040 -120 0 1 {name=l147 lab=preset_b}
C {devices/lab_pin.sym} 4040 -150 0 1 {name=l148 lab=vdd}
T {local preset inverter, a static level} 4140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 20 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 -10 0 1 {name=l149 lab=preset_b}
C {devices/lab_pin.sym} 4000 20 0 0 {name=l150 lab=preset}
C {devices/lab_pin.sym} 4040 50 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4040 20 0 1 {name=l152 lab=vss}
T {half the PMOS width} 4140 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 190 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4040 160 0 1 {name=l153 lab=out}
C {devices/lab_pin.sym} 4000 190 0 0 {name=l154 lab=preset}
C {devices/lab_pin.sym} 4040 220 0 1 {name=l155 lab=hold}
C {devices/lab_pin.sym} 4040 190 0 1 {name=l156 lab=vss}
T {holds out at the preset level} 4140 180 0 0 0.2 0.2 {}
T {dump buffer} 4600 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -150 0 0 {name=M22 l=2u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 -180 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 4620 -150 0 0 {name=l158 lab=pbias}
C {devices/lab_pin.sym} 4660 -120 0 1 {name=l159 lab=tail}
C {devices/lab_pin.sym} 4660 -150 0 1 {name=l160 lab=vdd}
T {10 uA tail, 4 pbias units, whose low vdss leaves room under out = 0.55 V} 4760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 20 0 0 {name=M23 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 -10 0 1 {name=l161 lab=tail}
C {devices/lab_pin.sym} 4620 20 0 0 {name=l162 lab=out}
C {devices/lab_pin.sym} 4660 50 0 1 {name=l163 lab=stage1}
C {devices/lab_pin.sym} 4660 20 0 1 {name=l164 lab=tail}
T {weak inversion at 0.5 um, 80 mV less Vsg under the tail at ss 125 C, gate area and width kept small for the load on out} 4760 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 190 0 0 {name=M24 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 160 0 1 {name=l165 lab=tail}
C {devices/lab_pin.sym} 4620 190 0 0 {name=l166 lab=dump}
C {devices/lab_pin.sym} 4660 220 0 1 {name=l167 lab=mirror}
C {devices/lab_pin.sym} 4660 190 0 1 {name=l168 lab=tail}
T {other half of the pair} 4760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 360 0 0 {name=M25 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 330 0 1 {name=l169 lab=mirror}
C {devices/lab_pin.sym} 4620 360 0 0 {name=l170 lab=mirror}
C {devices/lab_pin.sym} 4660 390 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 4660 360 0 1 {name=l172 lab=vss}
T {at M27's density, 1 um units for half the gate area of 2 um ones} 4760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 530 0 0 {name=M26 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 500 0 1 {name=l173 lab=stage1}
C {devices/lab_pin.sym} 4620 530 0 0 {name=l174 lab=mirror}
C {devices/lab_pin.sym} 4660 560 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4660 530 0 1 {name=l176 lab=vss}
T {copy of M25} 4760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 700 0 0 {name=M27 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 670 0 1 {name=l177 lab=dump}
C {devices/lab_pin.sym} 4620 700 0 0 {name=l178 lab=stage1}
C {devices/lab_pin.sym} 4660 730 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 4660 700 0 1 {name=l180 lab=vss}
T {weak inversion for the margin at dump = 0.2 V, at M25's density so stage1 rests at the mirror level} 4760 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 870 0 0 {name=M28 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4660 840 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 4620 870 0 0 {name=l182 lab=pref}
C {devices/lab_pin.sym} 4660 900 0 1 {name=l183 lab=dump}
C {devices/lab_pin.sym} 4660 870 0 1 {name=l184 lab=vdd}
T {10 uA pull-up, M27 sinks the rest} 4760 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4640 1040 0 0 {name=R2 w=0.5u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4640 1010 0 1 {name=l185 lab=stage1}
C {devices/lab_pin.sym} 4640 1070 0 1 {name=l186 lab=zero}
T {8 k nulling resistor, keeps its pole with M27's gate above the crossover} 4760 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4640 1210 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4640 1180 0 1 {name=l187 lab=zero}
C {devices/lab_pin.sym} 4640 1240 0 1 {name=l188 lab=dump}
T {300 fF Miller cap, about 45 MHz and at most 1.2 dB of peaking at 125 C, fast enough to keep the pulse charge} 4760 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4640 1380 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4640 1350 0 1 {name=l189 lab=dump}
C {devices/lab_pin.sym} 4640 1410 0 1 {name=l190 lab=vss}
T {200 fF holds the dump during one-sided pulses} 4760 1370 0 0 0.2 0.2 {}
