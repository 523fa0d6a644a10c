v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pd_release.sch    Reset release flip-flop on the falling ref edge
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=preset}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=ref}
C {devices/opin.sym} -240 -60 0 0 {name=p5 lab=rst}
T {clock and preset buffers} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {light load on the reference node} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {2:1 for equal rise and fall} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=ck}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 lab=vdd}
T {drives four pass-gate gates} 80 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {2:1 for equal rise and fall} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 340 0 0 {name=l18 lab=preset}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=preset_b}
C {devices/lab_pin.sym} 20 340 0 1 {name=l20 lab=vdd}
T {set input of the slave NAND} 80 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l21 lab=preset_b}
C {devices/lab_pin.sym} -20 440 0 0 {name=l22 lab=preset}
C {devices/lab_pin.sym} 20 470 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=vss}
T {2:1 for equal rise and fall} 80 430 0 0 0.2 0.2 {}
T {master, open while ref is high} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l27 lab=m1}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l28 lab=vss}
T {loads a low, as data is tied to vss} 720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 40 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 10 0 1 {name=l29 lab=m1}
C {devices/lab_pin.sym} 620 40 0 0 {name=l30 lab=ckb}
C {devices/lab_pin.sym} 660 70 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 660 40 0 1 {name=l32 lab=vdd}
T {pass gate, PMOS half} 720 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 140 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 110 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 140 0 0 {name=l34 lab=m1}
C {devices/lab_pin.sym} 660 170 0 1 {name=l35 lab=m2_n}
C {devices/lab_pin.sym} 660 140 0 1 {name=l36 lab=vdd}
T {NOR series pair, preset forces m2 low} 720 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l37 lab=m2_n}
C {devices/lab_pin.sym} 620 240 0 0 {name=l38 lab=preset}
C {devices/lab_pin.sym} 660 270 0 1 {name=l39 lab=m2}
C {devices/lab_pin.sym} 660 240 0 1 {name=l40 lab=vdd}
T {NOR series pair} 720 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 310 0 1 {name=l41 lab=m2}
C {devices/lab_pin.sym} 620 340 0 0 {name=l42 lab=m1}
C {devices/lab_pin.sym} 660 370 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 340 0 1 {name=l44 lab=vss}
T {NOR pull-down} 720 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l45 lab=m2}
C {devices/lab_pin.sym} 620 440 0 0 {name=l46 lab=preset}
C {devices/lab_pin.sym} 660 470 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 660 440 0 1 {name=l48 lab=vss}
T {asynchronous set of the master} 720 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 540 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 540 0 0 {name=l50 lab=m2}
C {devices/lab_pin.sym} 660 570 0 1 {name=l51 lab=m3}
C {devices/lab_pin.sym} 660 540 0 1 {name=l52 lab=vdd}
T {weak feedback for a static hold} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 610 0 1 {name=l53 lab=m3}
C {devices/lab_pin.sym} 620 640 0 0 {name=l54 lab=m2}
C {devices/lab_pin.sym} 660 670 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 660 640 0 1 {name=l56 lab=vss}
T {weak feedback} 720 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 740 0 0 {name=M15 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 710 0 1 {name=l57 lab=m3}
C {devices/lab_pin.sym} 620 740 0 0 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 660 770 0 1 {name=l59 lab=m1}
C {devices/lab_pin.sym} 660 740 0 1 {name=l60 lab=vss}
T {feedback pass gate, closed while ref is high} 720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 840 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 1 {name=l61 lab=m1}
C {devices/lab_pin.sym} 620 840 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 660 870 0 1 {name=l63 lab=m3}
C {devices/lab_pin.sym} 660 840 0 1 {name=l64 lab=vdd}
T {feedback pass gate, PMOS half} 720 830 0 0 0.2 0.2 {}
T {slave, open while ref is low} 1240 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l65 lab=m2}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l67 lab=s1}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l68 lab=vss}
T {takes the master state at the falling ref edge} 1360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 40 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 10 0 1 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l71 lab=m2}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l72 lab=vdd}
T {pass gate, PMOS half} 1360 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 140 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l75 lab=rst}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l76 lab=vdd}
T {NAND drives rst into pd_dyn} 1360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l78 lab=preset_b}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l79 lab=rst}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l80 lab=vdd}
T {raises rst at once on preset} 1360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l81 lab=rst}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l82 lab=s1}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l83 lab=rst_n}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l84 lab=vss}
T {NAND series pair} 1360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l85 lab=rst_n}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l86 lab=preset_b}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l88 lab=vss}
T {NAND series pair} 1360 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 540 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l90 lab=rst}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l91 lab=s3}
C {devices/lab_pin.sym} 1300 540 0 1 {name=l92 lab=vdd}
T {weak feedback for a static hold} 1360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=M24 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l93 lab=s3}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l96 lab=vss}
T {weak feedback} 1360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 740 0 0 {name=M25 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l97 lab=s3}
C {devices/lab_pin.sym} 1260 740 0 0 {name=l98 lab=ck}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l99 lab=s1}
C {devices/lab_pin.sym} 1300 740 0 1 {name=l100 lab=vss}
T {feedback pass gate, closed while ref is low} 1360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 840 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l101 lab=s1}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l102 lab=ckb}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l103 lab=s3}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l104 lab=vdd}
T {feedback pass gate, PMOS half} 1360 830 0 0 0.2 0.2 {}
