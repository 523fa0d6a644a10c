v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pd_dyn.sch    Dynamic phase-frequency detector with delayed reset
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -240 -60 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -240 -30 0 0 {name=p6 lab=up}
C {devices/opin.sym} -240 0 0 0 {name=p7 lab=up_b}
C {devices/opin.sym} -240 30 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -240 60 0 0 {name=p9 lab=dn_b}
T {input inverters} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=r}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {times the falling input edge, W*L 0.52 um2 for matching} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=r}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {the rising edge only rearms, so small} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=f}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 lab=vdd}
T {copy of M1} 80 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=f}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {copy of M2} 80 230 0 0 0.2 0.2 {}
T {up half} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=r}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=ua1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
T {small, as A has half a period to recharge} 80 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 lab=ua1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=rsti}
C {devices/lab_pin.sym} 20 530 0 1 {name=l23 lab=ua2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l24 lab=vdd}
T {cuts the A recharge during reset} 80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 lab=ua2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=ua}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
T {cuts the A recharge while rst is high} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 lab=ua}
C {devices/lab_pin.sym} -20 700 0 0 {name=l30 lab=rsti}
C {devices/lab_pin.sym} 20 730 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 lab=vss}
T {empties A well inside the reset pulse} 80 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=ua}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=vss}
T {holds A low under rst, static so small} 80 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=ua}
C {devices/lab_pin.sym} 20 930 0 1 {name=l39 lab=ub}
C {devices/lab_pin.sym} 20 900 0 1 {name=l40 lab=vdd}
T {recharges B after reset in about 40 ps} 80 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l41 lab=ub}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 lab=r}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l43 lab=ub1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l44 lab=vss}
T {with the device below, drops B in about 40 ps} 80 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l45 lab=ub1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l46 lab=ua}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l48 lab=vss}
T {evaluation stack, matched to the device above} 80 1090 0 0 0.2 0.2 {}
T {dn half} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l50 lab=f}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l51 lab=da1}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l52 lab=vdd}
T {small, as A has half a period to recharge} 720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 40 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 10 0 1 {name=l53 lab=da1}
C {devices/lab_pin.sym} 620 40 0 0 {name=l54 lab=rsti}
C {devices/lab_pin.sym} 660 70 0 1 {name=l55 lab=da2}
C {devices/lab_pin.sym} 660 40 0 1 {name=l56 lab=vdd}
T {cuts the A recharge during reset} 720 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 140 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 110 0 1 {name=l57 lab=da2}
C {devices/lab_pin.sym} 620 140 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 660 170 0 1 {name=l59 lab=da}
C {devices/lab_pin.sym} 660 140 0 1 {name=l60 lab=vdd}
T {cuts the A recharge while rst is high} 720 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 1 {name=l61 lab=da}
C {devices/lab_pin.sym} 620 240 0 0 {name=l62 lab=rsti}
C {devices/lab_pin.sym} 660 270 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 660 240 0 1 {name=l64 lab=vss}
T {empties A well inside the reset pulse} 720 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 310 0 1 {name=l65 lab=da}
C {devices/lab_pin.sym} 620 340 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 660 370 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 660 340 0 1 {name=l68 lab=vss}
T {holds A low under rst, static so small} 720 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 620 440 0 0 {name=l70 lab=da}
C {devices/lab_pin.sym} 660 470 0 1 {name=l71 lab=db}
C {devices/lab_pin.sym} 660 440 0 1 {name=l72 lab=vdd}
T {recharges B after reset in about 40 ps} 720 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 540 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 510 0 1 {name=l73 lab=db}
C {devices/lab_pin.sym} 620 540 0 0 {name=l74 lab=f}
C {devices/lab_pin.sym} 660 570 0 1 {name=l75 lab=db1}
C {devices/lab_pin.sym} 660 540 0 1 {name=l76 lab=vss}
T {with the device below, drops B in about 40 ps} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 610 0 1 {name=l77 lab=db1}
C {devices/lab_pin.sym} 620 640 0 0 {name=l78 lab=da}
C {devices/lab_pin.sym} 660 670 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 660 640 0 1 {name=l80 lab=vss}
T {evaluation stack, matched to the device above} 720 630 0 0 0.2 0.2 {}
T {reset NOR, split stacks} 1240 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l82 lab=ub}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l83 lab=n1}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l84 lab=vdd}
T {each B drives one top and one bottom PMOS, so both load alike} 1360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 40 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 10 0 1 {name=l85 lab=n1}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l86 lab=db}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l87 lab=both}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l88 lab=vdd}
T {second half of the split stack} 1360 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 140 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l90 lab=db}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l91 lab=n2}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l92 lab=vdd}
T {mirror stack of M21} 1360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l93 lab=n2}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l94 lab=ub}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l95 lab=both}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l96 lab=vdd}
T {mirror stack of M22} 1360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 340 0 0 {name=M25 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l97 lab=both}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l98 lab=ub}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l100 lab=vss}
T {resets both within one gate delay} 1360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=M26 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l101 lab=both}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l102 lab=db}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l104 lab=vss}
T {copy of M25} 1360 430 0 0 0.2 0.2 {}
T {reset delay} 1880 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -60 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -90 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l106 lab=both}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l107 lab=rd1}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l108 lab=vdd}
T {four inversions set the minimum pulse} 2000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 40 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 10 0 1 {name=l109 lab=rd1}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l110 lab=both}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1940 40 0 1 {name=l112 lab=vss}
T {2:1 for equal rise and fall} 2000 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 140 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 110 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l114 lab=rd1}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l115 lab=rd2}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l116 lab=vdd}
T {delay stage} 2000 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l117 lab=rd2}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l118 lab=rd1}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l120 lab=vss}
T {2:1 for equal rise and fall} 2000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 340 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l122 lab=rd2}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l123 lab=rd3}
C {devices/lab_pin.sym} 1940 340 0 1 {name=l124 lab=vdd}
T {drives rsti, rto and rstb} 2000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l125 lab=rd3}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l126 lab=rd2}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l128 lab=vss}
T {2:1 for equal rise and fall} 2000 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 540 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l130 lab=rd3}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l131 lab=rsti}
C {devices/lab_pin.sym} 1940 540 0 1 {name=l132 lab=vdd}
T {resets A in both halves} 2000 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 640 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l133 lab=rsti}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l134 lab=rd3}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l136 lab=vss}
T {2:1 for equal rise and fall} 2000 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 740 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 710 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1900 740 0 0 {name=l138 lab=rd3}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l139 lab=rto}
C {devices/lab_pin.sym} 1940 740 0 1 {name=l140 lab=vdd}
T {one sharp edge ends both output pulses} 2000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l141 lab=rto}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l142 lab=rd3}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l144 lab=vss}
T {2:1 for equal rise and fall} 2000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 940 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 910 0 1 {name=l145 lab=rd3}
C {devices/lab_pin.sym} 1900 940 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l147 lab=rstb}
C {devices/lab_pin.sym} 1940 940 0 1 {name=l148 lab=vss}
T {pass gate gives rstb the delay of rto} 2000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1040 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l149 lab=rstb}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l151 lab=rd3}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l152 lab=vdd}
T {pass gate, PMOS half} 2000 1030 0 0 0.2 0.2 {}
T {up outputs} 2520 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -60 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -90 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2540 -60 0 0 {name=l154 lab=ub}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l155 lab=u1}
C {devices/lab_pin.sym} 2580 -60 0 1 {name=l156 lab=vdd}
T {buffers B, light enough to keep B fast} 2640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 40 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 10 0 1 {name=l157 lab=u1}
C {devices/lab_pin.sym} 2540 40 0 0 {name=l158 lab=ub}
C {devices/lab_pin.sym} 2580 70 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2580 40 0 1 {name=l160 lab=vss}
T {2:1 for equal rise and fall} 2640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 140 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 110 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2540 140 0 0 {name=l162 lab=u1}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l163 lab=ux}
C {devices/lab_pin.sym} 2580 140 0 1 {name=l164 lab=vdd}
T {drives the large output NOR} 2640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 240 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 210 0 1 {name=l165 lab=ux}
C {devices/lab_pin.sym} 2540 240 0 0 {name=l166 lab=u1}
C {devices/lab_pin.sym} 2580 270 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2580 240 0 1 {name=l168 lab=vss}
T {2:1 for equal rise and fall} 2640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 340 0 0 {name=M43 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 310 0 1 {name=l169 lab=u1}
C {devices/lab_pin.sym} 2540 340 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 2580 370 0 1 {name=l171 lab=uy}
C {devices/lab_pin.sym} 2580 340 0 1 {name=l172 lab=vss}
T {pass gate with the delay of the inverter above} 2640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 440 0 0 {name=M44 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 410 0 1 {name=l173 lab=uy}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2580 470 0 1 {name=l175 lab=u1}
C {devices/lab_pin.sym} 2580 440 0 1 {name=l176 lab=vdd}
T {pass gate, PMOS half} 2640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 540 0 0 {name=M45 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 510 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2540 540 0 0 {name=l178 lab=ux}
C {devices/lab_pin.sym} 2580 570 0 1 {name=l179 lab=up_m}
C {devices/lab_pin.sym} 2580 540 0 1 {name=l180 lab=vdd}
T {low output impedance, so pump kickback barely moves the edges} 2640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 640 0 0 {name=M46 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 610 0 1 {name=l181 lab=up_m}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l182 lab=rto}
C {devices/lab_pin.sym} 2580 670 0 1 {name=l183 lab=up}
C {devices/lab_pin.sym} 2580 640 0 1 {name=l184 lab=vdd}
T {series pair drives two pump inputs} 2640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 740 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 710 0 1 {name=l185 lab=up}
C {devices/lab_pin.sym} 2540 740 0 0 {name=l186 lab=ux}
C {devices/lab_pin.sym} 2580 770 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2580 740 0 1 {name=l188 lab=vss}
T {output low while idle} 2640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 840 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 810 0 1 {name=l189 lab=up}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l190 lab=rto}
C {devices/lab_pin.sym} 2580 870 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2580 840 0 1 {name=l192 lab=vss}
T {ends the pulse on the shared rto edge} 2640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 940 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 910 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2540 940 0 0 {name=l194 lab=uy}
C {devices/lab_pin.sym} 2580 970 0 1 {name=l195 lab=up_b}
C {devices/lab_pin.sym} 2580 940 0 1 {name=l196 lab=vdd}
T {complement output high while idle} 2640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1040 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1010 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2540 1040 0 0 {name=l198 lab=rstb}
C {devices/lab_pin.sym} 2580 1070 0 1 {name=l199 lab=up_b}
C {devices/lab_pin.sym} 2580 1040 0 1 {name=l200 lab=vdd}
T {ends the complement pulse on rstb} 2640 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1140 0 0 {name=M51 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1110 0 1 {name=l201 lab=up_b}
C {devices/lab_pin.sym} 2540 1140 0 0 {name=l202 lab=uy}
C {devices/lab_pin.sym} 2580 1170 0 1 {name=l203 lab=up_b_m}
C {devices/lab_pin.sym} 2580 1140 0 1 {name=l204 lab=vss}
T {series pair sized to cross the NOR near mid-supply} 2640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1240 0 0 {name=M52 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1210 0 1 {name=l205 lab=up_b_m}
C {devices/lab_pin.sym} 2540 1240 0 0 {name=l206 lab=rstb}
C {devices/lab_pin.sym} 2580 1270 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2580 1240 0 1 {name=l208 lab=vss}
T {series pair sized to cross the NOR near mid-supply} 2640 1230 0 0 0.2 0.2 {}
T {dn outputs} 3160 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -60 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -90 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 3180 -60 0 0 {name=l210 lab=db}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l211 lab=d1}
C {devices/lab_pin.sym} 3220 -60 0 1 {name=l212 lab=vdd}
T {buffers B, light enough to keep B fast} 3280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 40 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 10 0 1 {name=l213 lab=d1}
C {devices/lab_pin.sym} 3180 40 0 0 {name=l214 lab=db}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3220 40 0 1 {name=l216 lab=vss}
T {2:1 for equal rise and fall} 3280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 140 0 0 {name=M55 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 110 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 3180 140 0 0 {name=l218 lab=d1}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l219 lab=dx}
C {devices/lab_pin.sym} 3220 140 0 1 {name=l220 lab=vdd}
T {drives the large output NOR} 3280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 240 0 0 {name=M56 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 210 0 1 {name=l221 lab=dx}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l222 lab=d1}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l224 lab=vss}
T {2:1 for equal rise and fall} 3280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 340 0 0 {name=M57 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 310 0 1 {name=l225 lab=d1}
C {devices/lab_pin.sym} 3180 340 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l227 lab=dy}
C {devices/lab_pin.sym} 3220 340 0 1 {name=l228 lab=vss}
T {pass gate with the delay of the inverter above} 3280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 440 0 0 {name=M58 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 410 0 1 {name=l229 lab=dy}
C {devices/lab_pin.sym} 3180 440 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l231 lab=d1}
C {devices/lab_pin.sym} 3220 440 0 1 {name=l232 lab=vdd}
T {pass gate, PMOS half} 3280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 540 0 0 {name=M59 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 3180 540 0 0 {name=l234 lab=dx}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l235 lab=dn_m}
C {devices/lab_pin.sym} 3220 540 0 1 {name=l236 lab=vdd}
T {low output impedance, so pump kickback barely moves the edges} 3280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 640 0 0 {name=M60 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 610 0 1 {name=l237 lab=dn_m}
C {devices/lab_pin.sym} 3180 640 0 0 {name=l238 lab=rto}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l239 lab=dn}
C {devices/lab_pin.sym} 3220 640 0 1 {name=l240 lab=vdd}
T {series pair drives two pump inputs} 3280 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 740 0 0 {name=M61 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 710 0 1 {name=l241 lab=dn}
C {devices/lab_pin.sym} 3180 740 0 0 {name=l242 lab=dx}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 3220 740 0 1 {name=l244 lab=vss}
T {output low while idle} 3280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 840 0 0 {name=M62 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l245 lab=dn}
C {devices/lab_pin.sym} 3180 840 0 0 {name=l246 lab=rto}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 3220 840 0 1 {name=l248 lab=vss}
T {ends the pulse on the shared rto edge} 3280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 940 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 910 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3180 940 0 0 {name=l250 lab=dy}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l251 lab=dn_b}
C {devices/lab_pin.sym} 3220 940 0 1 {name=l252 lab=vdd}
T {complement output high while idle} 3280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1040 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1010 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 3180 1040 0 0 {name=l254 lab=rstb}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l255 lab=dn_b}
C {devices/lab_pin.sym} 3220 1040 0 1 {name=l256 lab=vdd}
T {ends the complement pulse on rstb} 3280 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1140 0 0 {name=M65 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1110 0 1 {name=l257 lab=dn_b}
C {devices/lab_pin.sym} 3180 1140 0 0 {name=l258 lab=dy}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l259 lab=dn_b_m}
C {devices/lab_pin.sym} 3220 1140 0 1 {name=l260 lab=vss}
T {series pair sized to cross the NOR near mid-supply} 3280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1240 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1210 0 1 {name=l261 lab=dn_b_m}
C {devices/lab_pin.sym} 3180 1240 0 0 {name=l262 lab=rstb}
C {devices/lab_pin.sym} 3220 1270 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 3220 1240 0 1 {name=l264 lab=vss}
T {series pair sized to cross the NOR near mid-supply} 3280 1230 0 0 0.2 0.2 {}
