v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vcdl_bias.sch    Square-law bias of the starved stages
----------------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -240 0 0 {name=p3 lab=vctrl_p}
C {devices/ipin.sym} -240 -210 0 0 {name=p4 lab=vctrl_n}
C {devices/ipin.sym} -240 -180 0 0 {name=p5 lab=nref}
C {devices/opin.sym} -240 -150 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -240 -120 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=2u w=3.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=pb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=nref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
T {15 uA from the reference} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l14 lab=pb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l15 lab=vdd}
T {tail diode, 15 uA} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPT1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l18 lab=s1}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l19 lab=vdd}
T {tail 15 uA, long for low flicker noise} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPT2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l22 lab=s2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l23 lab=vdd}
T {tail 15 uA} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=RDEG w=0.5u l=35.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l24 lab=s1}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l25 lab=s2}
T {18 kohm sets the transconductance 1/R} 990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l26 lab=s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=vctrl_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l28 lab=d1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l29 lab=s1}
T {near weak inversion, bulk on source, 20 um2 for offset} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MD2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 lab=s2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 lab=vctrl_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l32 lab=d2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l33 lab=s2}
T {matched to MD1} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=RL1 w=0.5u l=18.49u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 120 0 1 {name=l34 lab=d1}
C {devices/lab_pin.sym} 600 180 0 1 {name=l35 lab=g1}
T {9.6 kohm makes the gate drive linear in I1} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MA1 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l36 lab=g1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l37 lab=g1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l39 lab=vss}
T {wide diode, cancels Vtn of MS} 690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RL2 w=0.5u l=18.49u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l40 lab=d2}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l41 lab=g2}
T {matches the other side} 1290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MA2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l42 lab=g2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l43 lab=g2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l45 lab=vss}
T {matches MA1} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MS l=2u w=9.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l49 lab=vss}
T {square-law device, Vov 0.15 to 0.5 V over the window} 1890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MC l=2u w=13.91u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l51 lab=nref}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l53 lab=vss}
T {constant 70 uA, about 55% of Icp at Vdiff = 0} 2490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPB l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l57 lab=vdd}
T {copy of the starving PMOS} 1890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPM l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l61 lab=vdd}
T {mirrors Icp to the NMOS side} 2490 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MNB l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l65 lab=vss}
T {copy of the starving NMOS} 3090 190 0 0 0.2 0.2 {}
