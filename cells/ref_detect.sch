v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ref_detect.sch    Retriggered one-shot flagging reference edges
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=ref}
C {devices/opin.sym} -240 -90 0 0 {name=p4 lab=ref_ok}
T {edge pulse} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=ref_b}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {small input, light load on the reference} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
T {small input, light load on the reference} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=ref_b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=edge}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=vdd}
T {drives the delay chain and M11} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=l13 lab=edge}
C {devices/lab_pin.sym} -20 430 0 0 {name=l14 lab=ref_b}
C {devices/lab_pin.sym} 20 460 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16 lab=vss}
T {drives the delay chain and M11} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=edge}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=dly1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=vdd}
T {long and weak, sets the 0.37 ns discharge pulse} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 1 {name=l21 lab=dly1}
C {devices/lab_pin.sym} -20 770 0 0 {name=l22 lab=edge}
C {devices/lab_pin.sym} 20 800 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l24 lab=vss}
T {long and weak, sets the 0.37 ns discharge pulse} 160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 940 0 0 {name=l26 lab=dly1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l27 lab=dly2}
C {devices/lab_pin.sym} 20 940 0 1 {name=l28 lab=vdd}
T {long and weak, sets the 0.37 ns discharge pulse} 160 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1110 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l29 lab=dly2}
C {devices/lab_pin.sym} -20 1110 0 0 {name=l30 lab=dly1}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l32 lab=vss}
T {long and weak, sets the 0.37 ns discharge pulse} 160 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=dly2}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 lab=late_b}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=vdd}
T {sharp edge ends the discharge pulse} 160 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l37 lab=late_b}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l38 lab=dly2}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l40 lab=vss}
T {sharp edge ends the discharge pulse} 160 1440 0 0 0.2 0.2 {}
T {timing} 860 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l41 lab=ramp}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l42 lab=edge}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l43 lab=mid}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l44 lab=vss}
T {4u stack empties 0.25 pF within one pulse} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 90 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l45 lab=mid}
C {devices/lab_pin.sym} 880 90 0 0 {name=l46 lab=late_b}
C {devices/lab_pin.sym} 920 120 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 90 0 1 {name=l48 lab=vss}
T {conducts only until the chain catches up} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R1 w=1u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 900 290 0 1 {name=l50 lab=ramp}
T {60 k, RC of 15 ns for a 20 ns timeout} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 430 0 0 {name=C1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 400 0 1 {name=l51 lab=ramp}
C {devices/lab_pin.sym} 900 460 0 1 {name=l52 lab=vss}
T {0.25 pF, far above the Schmitt input load} 1060 420 0 0 0.2 0.2 {}
T {schmitt and output} 1760 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l54 lab=ramp}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l55 lab=up}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l56 lab=vdd}
T {Schmitt pull-up} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 90 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l57 lab=up}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l58 lab=ramp}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l59 lab=trig}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l60 lab=vdd}
T {Schmitt pull-up} 1960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l62 lab=trig}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l63 lab=up}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l64 lab=vdd}
T {sets the low threshold} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 430 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l65 lab=dn}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l66 lab=ramp}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l68 lab=vss}
T {Schmitt pull-down} 1960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l69 lab=trig}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l70 lab=ramp}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l71 lab=dn}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l72 lab=vss}
T {Schmitt pull-down} 1960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 770 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l73 lab=dn}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l74 lab=trig}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l76 lab=vss}
T {raises the high threshold to about 0.7 vdd} 1960 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 940 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1780 940 0 0 {name=l78 lab=trig}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l79 lab=trig_b}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l80 lab=vdd}
T {minimum buffer} 1960 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1110 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l81 lab=trig_b}
C {devices/lab_pin.sym} 1780 1110 0 0 {name=l82 lab=trig}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l84 lab=vss}
T {minimum buffer} 1960 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1780 1280 0 0 {name=l86 lab=trig_b}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l87 lab=ref_ok}
C {devices/lab_pin.sym} 1820 1280 0 1 {name=l88 lab=vdd}
T {drives the controller reset input} 1960 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1450 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1420 0 1 {name=l89 lab=ref_ok}
C {devices/lab_pin.sym} 1780 1450 0 0 {name=l90 lab=trig_b}
C {devices/lab_pin.sym} 1820 1480 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1820 1450 0 1 {name=l92 lab=vss}
T {drives the controller reset input} 1960 1440 0 0 0.2 0.2 {}
