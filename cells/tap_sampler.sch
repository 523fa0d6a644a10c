v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tap_sampler.sch    Four tap samplers on the replica sampling edge
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=tap1}
C {devices/ipin.sym} -240 -60 0 0 {name=p5 lab=tap2}
C {devices/ipin.sym} -240 -30 0 0 {name=p6 lab=tap3}
C {devices/ipin.sym} -240 0 0 0 {name=p7 lab=tap4}
C {devices/opin.sym} -240 30 0 0 {name=p8 lab=s1}
C {devices/opin.sym} -240 60 0 0 {name=p9 lab=s2}
C {devices/opin.sym} -240 90 0 0 {name=p10 lab=s3}
C {devices/opin.sym} -240 120 0 0 {name=p11 lab=s4}
T {clock} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=c1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {strong, so data kicks barely move the clocks} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=c1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {2:1 for equal rise and fall} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 lab=c1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=ck}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 lab=vdd}
T {drives 16 pass-gate gates} 80 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=c1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {2:1 for equal rise and fall} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 lab=c1}
C {devices/lab_pin.sym} -20 340 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 20 340 0 1 {name=l20 lab=vss}
T {pass gate gives ckb the delay of ck} 80 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l21 lab=ckb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 470 0 1 {name=l23 lab=c1}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=vdd}
T {pass gate, PMOS half} 80 430 0 0 0.2 0.2 {}
T {bit 1} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l26 lab=tap1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l27 lab=dn1}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l28 lab=vdd}
T {data inverter, its delay against the clock path sets the decision instant} 720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 10 0 1 {name=l29 lab=dn1}
C {devices/lab_pin.sym} 620 40 0 0 {name=l30 lab=tap1}
C {devices/lab_pin.sym} 660 70 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 660 40 0 1 {name=l32 lab=vss}
T {sized for a rising-tap decision within 10 ps too} 720 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 140 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 110 0 1 {name=l33 lab=dn1}
C {devices/lab_pin.sym} 620 140 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 660 170 0 1 {name=l35 lab=m1}
C {devices/lab_pin.sym} 660 140 0 1 {name=l36 lab=vss}
T {master pass gate, small as its kick on ck moves the other bits} 720 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l37 lab=m1}
C {devices/lab_pin.sym} 620 240 0 0 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 660 270 0 1 {name=l39 lab=dn1}
C {devices/lab_pin.sym} 660 240 0 1 {name=l40 lab=vdd}
T {master pass gate, PMOS half} 720 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 340 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 310 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 340 0 0 {name=l42 lab=m1}
C {devices/lab_pin.sym} 660 370 0 1 {name=l43 lab=mb1}
C {devices/lab_pin.sym} 660 340 0 1 {name=l44 lab=vdd}
T {master latch} 720 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l45 lab=mb1}
C {devices/lab_pin.sym} 620 440 0 0 {name=l46 lab=m1}
C {devices/lab_pin.sym} 660 470 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 660 440 0 1 {name=l48 lab=vss}
T {master latch} 720 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 540 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 540 0 0 {name=l50 lab=mb1}
C {devices/lab_pin.sym} 660 570 0 1 {name=l51 lab=mf1}
C {devices/lab_pin.sym} 660 540 0 1 {name=l52 lab=vdd}
T {master feedback, minimum size} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 610 0 1 {name=l53 lab=mf1}
C {devices/lab_pin.sym} 620 640 0 0 {name=l54 lab=mb1}
C {devices/lab_pin.sym} 660 670 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 660 640 0 1 {name=l56 lab=vss}
T {master feedback, minimum size} 720 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 740 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 710 0 1 {name=l57 lab=mf1}
C {devices/lab_pin.sym} 620 740 0 0 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 660 770 0 1 {name=l59 lab=m1}
C {devices/lab_pin.sym} 660 740 0 1 {name=l60 lab=vss}
T {feedback pass gate, closed while clk is low} 720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 840 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l61 lab=m1}
C {devices/lab_pin.sym} 620 840 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 660 870 0 1 {name=l63 lab=mf1}
C {devices/lab_pin.sym} 660 840 0 1 {name=l64 lab=vdd}
T {feedback pass gate, PMOS half} 720 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 940 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 910 0 1 {name=l65 lab=mb1}
C {devices/lab_pin.sym} 620 940 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 660 970 0 1 {name=l67 lab=sl1}
C {devices/lab_pin.sym} 660 940 0 1 {name=l68 lab=vss}
T {slave pass gate, open while clk is low} 720 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l69 lab=sl1}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l71 lab=mb1}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l72 lab=vdd}
T {slave pass gate, PMOS half} 720 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1140 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 620 1140 0 0 {name=l74 lab=sl1}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l75 lab=sb1}
C {devices/lab_pin.sym} 660 1140 0 1 {name=l76 lab=vdd}
T {slave latch} 720 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1240 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1210 0 1 {name=l77 lab=sb1}
C {devices/lab_pin.sym} 620 1240 0 0 {name=l78 lab=sl1}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 660 1240 0 1 {name=l80 lab=vss}
T {slave latch} 720 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1340 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1310 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 1340 0 0 {name=l82 lab=sb1}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l83 lab=sf1}
C {devices/lab_pin.sym} 660 1340 0 1 {name=l84 lab=vdd}
T {slave feedback, minimum size} 720 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1410 0 1 {name=l85 lab=sf1}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l86 lab=sb1}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 660 1440 0 1 {name=l88 lab=vss}
T {slave feedback, minimum size} 720 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1540 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l89 lab=sf1}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l91 lab=sl1}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l92 lab=vss}
T {feedback pass gate, closed while clk is high} 720 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1640 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1610 0 1 {name=l93 lab=sl1}
C {devices/lab_pin.sym} 620 1640 0 0 {name=l94 lab=ckb}
C {devices/lab_pin.sym} 660 1670 0 1 {name=l95 lab=sf1}
C {devices/lab_pin.sym} 660 1640 0 1 {name=l96 lab=vdd}
T {feedback pass gate, PMOS half} 720 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1740 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1710 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 1740 0 0 {name=l98 lab=sl1}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l99 lab=s1}
C {devices/lab_pin.sym} 660 1740 0 1 {name=l100 lab=vdd}
T {output, high when the tap has fallen} 720 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1840 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1810 0 1 {name=l101 lab=s1}
C {devices/lab_pin.sym} 620 1840 0 0 {name=l102 lab=sl1}
C {devices/lab_pin.sym} 660 1870 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 660 1840 0 1 {name=l104 lab=vss}
T {output, drives a synchroniser input} 720 1830 0 0 0.2 0.2 {}
T {bit 2} 1240 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l106 lab=tap2}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l107 lab=dn2}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l108 lab=vdd}
T {data inverter, its delay against the clock path sets the decision instant} 1360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 10 0 1 {name=l109 lab=dn2}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l110 lab=tap2}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l112 lab=vss}
T {sized for a rising-tap decision within 10 ps too} 1360 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 140 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l113 lab=dn2}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l115 lab=m2}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l116 lab=vss}
T {master pass gate, small as its kick on ck moves the other bits} 1360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l117 lab=m2}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l118 lab=ckb}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l119 lab=dn2}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l120 lab=vdd}
T {master pass gate, PMOS half} 1360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 340 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l122 lab=m2}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l123 lab=mb2}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l124 lab=vdd}
T {master latch} 1360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l125 lab=mb2}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l126 lab=m2}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l128 lab=vss}
T {master latch} 1360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 540 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l130 lab=mb2}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l131 lab=mf2}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l132 lab=vdd}
T {master feedback, minimum size} 1360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l133 lab=mf2}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l134 lab=mb2}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l136 lab=vss}
T {master feedback, minimum size} 1360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 740 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l137 lab=mf2}
C {devices/lab_pin.sym} 1260 740 0 0 {name=l138 lab=ckb}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l139 lab=m2}
C {devices/lab_pin.sym} 1300 740 0 1 {name=l140 lab=vss}
T {feedback pass gate, closed while clk is low} 1360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 840 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l141 lab=m2}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l142 lab=ck}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l143 lab=mf2}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l144 lab=vdd}
T {feedback pass gate, PMOS half} 1360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 940 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l145 lab=mb2}
C {devices/lab_pin.sym} 1260 940 0 0 {name=l146 lab=ckb}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l147 lab=sl2}
C {devices/lab_pin.sym} 1300 940 0 1 {name=l148 lab=vss}
T {slave pass gate, open while clk is low} 1360 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l149 lab=sl2}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l150 lab=ck}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l151 lab=mb2}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l152 lab=vdd}
T {slave pass gate, PMOS half} 1360 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1140 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1260 1140 0 0 {name=l154 lab=sl2}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l155 lab=sb2}
C {devices/lab_pin.sym} 1300 1140 0 1 {name=l156 lab=vdd}
T {slave latch} 1360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1240 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1210 0 1 {name=l157 lab=sb2}
C {devices/lab_pin.sym} 1260 1240 0 0 {name=l158 lab=sl2}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1300 1240 0 1 {name=l160 lab=vss}
T {slave latch} 1360 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1340 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1310 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1260 1340 0 0 {name=l162 lab=sb2}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l163 lab=sf2}
C {devices/lab_pin.sym} 1300 1340 0 1 {name=l164 lab=vdd}
T {slave feedback, minimum size} 1360 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1410 0 1 {name=l165 lab=sf2}
C {devices/lab_pin.sym} 1260 1440 0 0 {name=l166 lab=sb2}
C {devices/lab_pin.sym} 1300 1470 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1300 1440 0 1 {name=l168 lab=vss}
T {slave feedback, minimum size} 1360 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1540 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1510 0 1 {name=l169 lab=sf2}
C {devices/lab_pin.sym} 1260 1540 0 0 {name=l170 lab=ck}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l171 lab=sl2}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l172 lab=vss}
T {feedback pass gate, closed while clk is high} 1360 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1640 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1610 0 1 {name=l173 lab=sl2}
C {devices/lab_pin.sym} 1260 1640 0 0 {name=l174 lab=ckb}
C {devices/lab_pin.sym} 1300 1670 0 1 {name=l175 lab=sf2}
C {devices/lab_pin.sym} 1300 1640 0 1 {name=l176 lab=vdd}
T {feedback pass gate, PMOS half} 1360 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1740 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1710 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1260 1740 0 0 {name=l178 lab=sl2}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l179 lab=s2}
C {devices/lab_pin.sym} 1300 1740 0 1 {name=l180 lab=vdd}
T {output, high when the tap has fallen} 1360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1840 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1810 0 1 {name=l181 lab=s2}
C {devices/lab_pin.sym} 1260 1840 0 0 {name=l182 lab=sl2}
C {devices/lab_pin.sym} 1300 1870 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1300 1840 0 1 {name=l184 lab=vss}
T {output, drives a synchroniser input} 1360 1830 0 0 0.2 0.2 {}
T {bit 3} 1880 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -60 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -90 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l186 lab=tap3}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l187 lab=dn3}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l188 lab=vdd}
T {data inverter, its delay against the clock path sets the decision instant} 2000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 40 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 10 0 1 {name=l189 lab=dn3}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l190 lab=tap3}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1940 40 0 1 {name=l192 lab=vss}
T {sized for a rising-tap decision within 10 ps too} 2000 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 140 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 110 0 1 {name=l193 lab=dn3}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l194 lab=ck}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l195 lab=m3}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l196 lab=vss}
T {master pass gate, small as its kick on ck moves the other bits} 2000 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 240 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l197 lab=m3}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l198 lab=ckb}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l199 lab=dn3}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l200 lab=vdd}
T {master pass gate, PMOS half} 2000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 340 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l202 lab=m3}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l203 lab=mb3}
C {devices/lab_pin.sym} 1940 340 0 1 {name=l204 lab=vdd}
T {master latch} 2000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l205 lab=mb3}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l206 lab=m3}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l208 lab=vss}
T {master latch} 2000 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 540 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l210 lab=mb3}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l211 lab=mf3}
C {devices/lab_pin.sym} 1940 540 0 1 {name=l212 lab=vdd}
T {master feedback, minimum size} 2000 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 640 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l213 lab=mf3}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l214 lab=mb3}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l216 lab=vss}
T {master feedback, minimum size} 2000 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 740 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 710 0 1 {name=l217 lab=mf3}
C {devices/lab_pin.sym} 1900 740 0 0 {name=l218 lab=ckb}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l219 lab=m3}
C {devices/lab_pin.sym} 1940 740 0 1 {name=l220 lab=vss}
T {feedback pass gate, closed while clk is low} 2000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 840 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l221 lab=m3}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l222 lab=ck}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l223 lab=mf3}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l224 lab=vdd}
T {feedback pass gate, PMOS half} 2000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 940 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 910 0 1 {name=l225 lab=mb3}
C {devices/lab_pin.sym} 1900 940 0 0 {name=l226 lab=ckb}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l227 lab=sl3}
C {devices/lab_pin.sym} 1940 940 0 1 {name=l228 lab=vss}
T {slave pass gate, open while clk is low} 2000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1040 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l229 lab=sl3}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l230 lab=ck}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l231 lab=mb3}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l232 lab=vdd}
T {slave pass gate, PMOS half} 2000 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1140 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1110 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1900 1140 0 0 {name=l234 lab=sl3}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l235 lab=sb3}
C {devices/lab_pin.sym} 1940 1140 0 1 {name=l236 lab=vdd}
T {slave latch} 2000 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1240 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1210 0 1 {name=l237 lab=sb3}
C {devices/lab_pin.sym} 1900 1240 0 0 {name=l238 lab=sl3}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1940 1240 0 1 {name=l240 lab=vss}
T {slave latch} 2000 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1340 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1310 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1900 1340 0 0 {name=l242 lab=sb3}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l243 lab=sf3}
C {devices/lab_pin.sym} 1940 1340 0 1 {name=l244 lab=vdd}
T {slave feedback, minimum size} 2000 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1440 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1410 0 1 {name=l245 lab=sf3}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l246 lab=sb3}
C {devices/lab_pin.sym} 1940 1470 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1940 1440 0 1 {name=l248 lab=vss}
T {slave feedback, minimum size} 2000 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1540 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1510 0 1 {name=l249 lab=sf3}
C {devices/lab_pin.sym} 1900 1540 0 0 {name=l250 lab=ck}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l251 lab=sl3}
C {devices/lab_pin.sym} 1940 1540 0 1 {name=l252 lab=vss}
T {feedback pass gate, closed while clk is high} 2000 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1640 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1610 0 1 {name=l253 lab=sl3}
C {devices/lab_pin.sym} 1900 1640 0 0 {name=l254 lab=ckb}
C {devices/lab_pin.sym} 1940 1670 0 1 {name=l255 lab=sf3}
C {devices/lab_pin.sym} 1940 1640 0 1 {name=l256 lab=vdd}
T {feedback pass gate, PMOS half} 2000 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1740 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1710 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1900 1740 0 0 {name=l258 lab=sl3}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l259 lab=s3}
C {devices/lab_pin.sym} 1940 1740 0 1 {name=l260 lab=vdd}
T {output, high when the tap has fallen} 2000 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1840 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1810 0 1 {name=l261 lab=s3}
C {devices/lab_pin.sym} 1900 1840 0 0 {name=l262 lab=sl3}
C {devices/lab_pin.sym} 1940 1870 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1940 1840 0 1 {name=l264 lab=vss}
T {output, drives a synchroniser input} 2000 1830 0 0 0.2 0.2 {}
T {bit 4} 2520 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -60 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -90 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 2540 -60 0 0 {name=l266 lab=tap4}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l267 lab=dn4}
C {devices/lab_pin.sym} 2580 -60 0 1 {name=l268 lab=vdd}
T {data inverter, its delay against the clock path sets the decision instant} 2640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 40 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 10 0 1 {name=l269 lab=dn4}
C {devices/lab_pin.sym} 2540 40 0 0 {name=l270 lab=tap4}
C {devices/lab_pin.sym} 2580 70 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2580 40 0 1 {name=l272 lab=vss}
T {sized for a rising-tap decision within 10 ps too} 2640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 140 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 110 0 1 {name=l273 lab=dn4}
C {devices/lab_pin.sym} 2540 140 0 0 {name=l274 lab=ck}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l275 lab=m4}
C {devices/lab_pin.sym} 2580 140 0 1 {name=l276 lab=vss}
T {master pass gate, small as its kick on ck moves the other bits} 2640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 240 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 210 0 1 {name=l277 lab=m4}
C {devices/lab_pin.sym} 2540 240 0 0 {name=l278 lab=ckb}
C {devices/lab_pin.sym} 2580 270 0 1 {name=l279 lab=dn4}
C {devices/lab_pin.sym} 2580 240 0 1 {name=l280 lab=vdd}
T {master pass gate, PMOS half} 2640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 340 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 310 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2540 340 0 0 {name=l282 lab=m4}
C {devices/lab_pin.sym} 2580 370 0 1 {name=l283 lab=mb4}
C {devices/lab_pin.sym} 2580 340 0 1 {name=l284 lab=vdd}
T {master latch} 2640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 440 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 410 0 1 {name=l285 lab=mb4}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l286 lab=m4}
C {devices/lab_pin.sym} 2580 470 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 2580 440 0 1 {name=l288 lab=vss}
T {master latch} 2640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 540 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 510 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 2540 540 0 0 {name=l290 lab=mb4}
C {devices/lab_pin.sym} 2580 570 0 1 {name=l291 lab=mf4}
C {devices/lab_pin.sym} 2580 540 0 1 {name=l292 lab=vdd}
T {master feedback, minimum size} 2640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 640 0 0 {name=M74 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 610 0 1 {name=l293 lab=mf4}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l294 lab=mb4}
C {devices/lab_pin.sym} 2580 670 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 2580 640 0 1 {name=l296 lab=vss}
T {master feedback, minimum size} 2640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 740 0 0 {name=M75 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 710 0 1 {name=l297 lab=mf4}
C {devices/lab_pin.sym} 2540 740 0 0 {name=l298 lab=ckb}
C {devices/lab_pin.sym} 2580 770 0 1 {name=l299 lab=m4}
C {devices/lab_pin.sym} 2580 740 0 1 {name=l300 lab=vss}
T {feedback pass gate, closed while clk is low} 2640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 840 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 810 0 1 {name=l301 lab=m4}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l302 lab=ck}
C {devices/lab_pin.sym} 2580 870 0 1 {name=l303 lab=mf4}
C {devices/lab_pin.sym} 2580 840 0 1 {name=l304 lab=vdd}
T {feedback pass gate, PMOS half} 2640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 940 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 910 0 1 {name=l305 lab=mb4}
C {devices/lab_pin.sym} 2540 940 0 0 {name=l306 lab=ckb}
C {devices/lab_pin.sym} 2580 970 0 1 {name=l307 lab=sl4}
C {devices/lab_pin.sym} 2580 940 0 1 {name=l308 lab=vss}
T {slave pass gate, open while clk is low} 2640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1040 0 0 {name=M78 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1010 0 1 {name=l309 lab=sl4}
C {devices/lab_pin.sym} 2540 1040 0 0 {name=l310 lab=ck}
C {devices/lab_pin.sym} 2580 1070 0 1 {name=l311 lab=mb4}
C {devices/lab_pin.sym} 2580 1040 0 1 {name=l312 lab=vdd}
T {slave pass gate, PMOS half} 2640 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1140 0 0 {name=M79 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1110 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 2540 1140 0 0 {name=l314 lab=sl4}
C {devices/lab_pin.sym} 2580 1170 0 1 {name=l315 lab=sb4}
C {devices/lab_pin.sym} 2580 1140 0 1 {name=l316 lab=vdd}
T {slave latch} 2640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1240 0 0 {name=M80 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1210 0 1 {name=l317 lab=sb4}
C {devices/lab_pin.sym} 2540 1240 0 0 {name=l318 lab=sl4}
C {devices/lab_pin.sym} 2580 1270 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2580 1240 0 1 {name=l320 lab=vss}
T {slave latch} 2640 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1340 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1310 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 2540 1340 0 0 {name=l322 lab=sb4}
C {devices/lab_pin.sym} 2580 1370 0 1 {name=l323 lab=sf4}
C {devices/lab_pin.sym} 2580 1340 0 1 {name=l324 lab=vdd}
T {slave feedback, minimum size} 2640 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1440 0 0 {name=M82 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1410 0 1 {name=l325 lab=sf4}
C {devices/lab_pin.sym} 2540 1440 0 0 {name=l326 lab=sb4}
C {devices/lab_pin.sym} 2580 1470 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 2580 1440 0 1 {name=l328 lab=vss}
T {slave feedback, minimum size} 2640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1540 0 0 {name=M83 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1510 0 1 {name=l329 lab=sf4}
C {devices/lab_pin.sym} 2540 1540 0 0 {name=l330 lab=ck}
C {devices/lab_pin.sym} 2580 1570 0 1 {name=l331 lab=sl4}
C {devices/lab_pin.sym} 2580 1540 0 1 {name=l332 lab=vss}
T {feedback pass gate, closed while clk is high} 2640 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1640 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1610 0 1 {name=l333 lab=sl4}
C {devices/lab_pin.sym} 2540 1640 0 0 {name=l334 lab=ckb}
C {devices/lab_pin.sym} 2580 1670 0 1 {name=l335 lab=sf4}
C {devices/lab_pin.sym} 2580 1640 0 1 {name=l336 lab=vdd}
T {feedback pass gate, PMOS half} 2640 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1740 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1710 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 2540 1740 0 0 {name=l338 lab=sl4}
C {devices/lab_pin.sym} 2580 1770 0 1 {name=l339 lab=s4}
C {devices/lab_pin.sym} 2580 1740 0 1 {name=l340 lab=vdd}
T {output, high when the tap has fallen} 2640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1840 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1810 0 1 {name=l341 lab=s4}
C {devices/lab_pin.sym} 2540 1840 0 0 {name=l342 lab=sl4}
C {devices/lab_pin.sym} 2580 1870 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 2580 1840 0 1 {name=l344 lab=vss}
T {output, drives a synchroniser input} 2640 1830 0 0 0.2 0.2 {}
