v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ctrl_window.sch    Window comparators on the control voltages
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=vctrl_p}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=vctrl_n}
C {devices/ipin.sym} -240 -60 0 0 {name=p5 lab=nref}
C {devices/opin.sym} -240 -30 0 0 {name=p6 lab=win_hi}
C {devices/opin.sym} -240 0 0 0 {name=p7 lab=win_lo}
T {bias and threshold} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=nref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
T {10 uA from the bias interface} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 90 0 0 {name=M2 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vdd}
T {eight tail units, 1.25 uA each} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5u l=274u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 0 290 0 1 {name=l10 lab=ref_hi}
T {threshold divider, centred on 0.35 V at 1.2 V} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 430 0 0 {name=R2 w=0.5u l=105u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 400 0 1 {name=l11 lab=ref_hi}
C {devices/lab_pin.sym} 0 460 0 1 {name=l12 lab=ref_lo}
T {0.273 V at 1.2 V, since the comparators trip 3 mV early} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=0.5u l=82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l13 lab=ref_lo}
C {devices/lab_pin.sym} 0 630 0 1 {name=l14 lab=vss}
T {5 uA divider, only gates on its taps} 160 590 0 0 0.2 0.2 {}
T {win_hi comparator} 860 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M3 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l17 lab=sa1_h}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l18 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 90 0 0 {name=M4 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 90 0 0 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 920 120 0 1 {name=l21 lab=sa2_h}
C {devices/lab_pin.sym} 920 90 0 1 {name=l22 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M5 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l24 lab=pbias}
C {devices/lab_pin.sym} 920 290 0 1 {name=l25 lab=sb1_h}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 430 0 0 {name=M6 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 430 0 0 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 920 460 0 1 {name=l29 lab=sb2_h}
C {devices/lab_pin.sym} 920 430 0 1 {name=l30 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M7 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l31 lab=sa1_h}
C {devices/lab_pin.sym} 880 600 0 0 {name=l32 lab=vctrl_p}
C {devices/lab_pin.sym} 920 630 0 1 {name=l33 lab=x_h}
C {devices/lab_pin.sym} 920 600 0 1 {name=l34 lab=sa1_h}
T {weak inversion, bulk on source for headroom} 1060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 770 0 0 {name=M8 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 740 0 1 {name=l35 lab=sa2_h}
C {devices/lab_pin.sym} 880 770 0 0 {name=l36 lab=vctrl_n}
C {devices/lab_pin.sym} 920 800 0 1 {name=l37 lab=y_h}
C {devices/lab_pin.sym} 920 770 0 1 {name=l38 lab=sa2_h}
T {weak inversion, bulk on source for headroom} 1060 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 940 0 0 {name=R4 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 910 0 1 {name=l39 lab=sa1_h}
C {devices/lab_pin.sym} 900 970 0 1 {name=l40 lab=sa2_h}
T {200 k keeps the pair linear past 0.27 V} 1060 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1110 0 0 {name=M9 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l41 lab=sb1_h}
C {devices/lab_pin.sym} 880 1110 0 0 {name=l42 lab=ref_hi}
C {devices/lab_pin.sym} 920 1140 0 1 {name=l43 lab=y_h}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l44 lab=sb1_h}
T {reference pair, copy of the input pair} 1060 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1280 0 0 {name=M10 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l45 lab=sb2_h}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l46 lab=ref_lo}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l47 lab=x_h}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l48 lab=sb2_h}
T {reference pair, copy of the input pair} 1060 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1450 0 0 {name=R5 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1420 0 1 {name=l49 lab=sb1_h}
C {devices/lab_pin.sym} 900 1480 0 1 {name=l50 lab=sb2_h}
T {copy of the input degeneration} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1620 0 0 {name=M11 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l51 lab=x_h}
C {devices/lab_pin.sym} 880 1620 0 0 {name=l52 lab=x_h}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l54 lab=vss}
T {5 uA load, low vgs for input headroom} 1060 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1790 0 0 {name=M12 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1760 0 1 {name=l55 lab=y_h}
C {devices/lab_pin.sym} 880 1790 0 0 {name=l56 lab=x_h}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l58 lab=vss}
T {5 uA load, low vgs for input headroom} 1060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1960 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l59 lab=o_h}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l60 lab=y_h}
C {devices/lab_pin.sym} 920 1990 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 920 1960 0 1 {name=l62 lab=vss}
T {load current density, so it trips at y = x} 1060 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2130 0 0 {name=M14 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 880 2130 0 0 {name=l64 lab=pbias}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l65 lab=o_h}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l66 lab=vdd}
T {2.5 uA gain-stage load} 1060 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l68 lab=o_h}
C {devices/lab_pin.sym} 920 2330 0 1 {name=l69 lab=win_hi}
C {devices/lab_pin.sym} 920 2300 0 1 {name=l70 lab=vdd}
T {output inverter for full swing} 1060 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2470 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2440 0 1 {name=l71 lab=win_hi}
C {devices/lab_pin.sym} 880 2470 0 0 {name=l72 lab=o_h}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l74 lab=vss}
T {output inverter for full swing} 1060 2460 0 0 0.2 0.2 {}
T {win_lo comparator} 1760 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M17 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l76 lab=pbias}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l77 lab=sa1_l}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l78 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 90 0 0 {name=M18 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l81 lab=sa2_l}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l82 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M19 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l84 lab=pbias}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l85 lab=sb1_l}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l86 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 430 0 0 {name=M20 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l88 lab=pbias}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l89 lab=sb2_l}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l90 lab=vdd}
T {2.5 uA tail, W/L of 8 for low vdsat} 1960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M21 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l91 lab=sa1_l}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l92 lab=vctrl_n}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l93 lab=x_l}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l94 lab=sa1_l}
T {weak inversion, bulk on source for headroom} 1960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 770 0 0 {name=M22 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l95 lab=sa2_l}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l96 lab=vctrl_p}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l97 lab=y_l}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l98 lab=sa2_l}
T {weak inversion, bulk on source for headroom} 1960 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 940 0 0 {name=R6 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 910 0 1 {name=l99 lab=sa1_l}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l100 lab=sa2_l}
T {200 k keeps the pair linear past 0.27 V} 1960 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1110 0 0 {name=M23 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l101 lab=sb1_l}
C {devices/lab_pin.sym} 1780 1110 0 0 {name=l102 lab=ref_hi}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l103 lab=y_l}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l104 lab=sb1_l}
T {reference pair, copy of the input pair} 1960 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=M24 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l105 lab=sb2_l}
C {devices/lab_pin.sym} 1780 1280 0 0 {name=l106 lab=ref_lo}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l107 lab=x_l}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l108 lab=sb2_l}
T {reference pair, copy of the input pair} 1960 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1450 0 0 {name=R7 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1420 0 1 {name=l109 lab=sb1_l}
C {devices/lab_pin.sym} 1800 1480 0 1 {name=l110 lab=sb2_l}
T {copy of the input degeneration} 1960 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1620 0 0 {name=M25 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l111 lab=x_l}
C {devices/lab_pin.sym} 1780 1620 0 0 {name=l112 lab=x_l}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l114 lab=vss}
T {5 uA load, low vgs for input headroom} 1960 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1790 0 0 {name=M26 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l115 lab=y_l}
C {devices/lab_pin.sym} 1780 1790 0 0 {name=l116 lab=x_l}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l118 lab=vss}
T {5 uA load, low vgs for input headroom} 1960 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1960 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l119 lab=o_l}
C {devices/lab_pin.sym} 1780 1960 0 0 {name=l120 lab=y_l}
C {devices/lab_pin.sym} 1820 1990 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1820 1960 0 1 {name=l122 lab=vss}
T {load current density, so it trips at y = x} 1960 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2130 0 0 {name=M28 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1780 2130 0 0 {name=l124 lab=pbias}
C {devices/lab_pin.sym} 1820 2160 0 1 {name=l125 lab=o_l}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l126 lab=vdd}
T {2.5 uA gain-stage load} 1960 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1780 2300 0 0 {name=l128 lab=o_l}
C {devices/lab_pin.sym} 1820 2330 0 1 {name=l129 lab=win_lo}
C {devices/lab_pin.sym} 1820 2300 0 1 {name=l130 lab=vdd}
T {output inverter for full swing} 1960 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2470 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2440 0 1 {name=l131 lab=win_lo}
C {devices/lab_pin.sym} 1780 2470 0 0 {name=l132 lab=o_l}
C {devices/lab_pin.sym} 1820 2500 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l134 lab=vss}
T {output inverter for full swing} 1960 2460 0 0 0.2 0.2 {}
