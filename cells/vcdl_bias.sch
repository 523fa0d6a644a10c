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
T {tail} -40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=pb}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=nref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
T {two nref units, 20 uA} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 90 0 0 {name=MP0 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=pb}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vdd}
T {wide, so the tails keep 30 mV margin at Vctrl = 0.53 V, ss -40 C} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT1 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=s1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=vdd}
T {20 uA tail} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 430 0 0 {name=MT2 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 430 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 20 460 0 1 {name=l15 lab=s2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16 lab=vdd}
T {20 uA tail} 160 420 0 0 0.2 0.2 {}
T {pair} 860 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 -80 0 0 {name=RDEG w=0.5u l=50.97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l17 lab=s1}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l18 lab=s2}
T {26.1 k, same rppd as the reference, so Vdiff/(R I0) holds over corners} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 90 0 0 {name=MD1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 880 90 0 0 {name=l20 lab=vctrl_p}
C {devices/lab_pin.sym} 920 120 0 1 {name=l21 lab=d1}
C {devices/lab_pin.sym} 920 90 0 1 {name=l22 lab=s1}
T {weak inversion, bulk on source} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MD2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l23 lab=s2}
C {devices/lab_pin.sym} 880 260 0 0 {name=l24 lab=vctrl_n}
C {devices/lab_pin.sym} 920 290 0 1 {name=l25 lab=d2}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 lab=s2}
T {matched to MD1} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 430 0 0 {name=MA1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l27 lab=d1}
C {devices/lab_pin.sym} 880 430 0 0 {name=l28 lab=d1}
C {devices/lab_pin.sym} 920 460 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 430 0 1 {name=l30 lab=vss}
T {active load, wide for low Vgs: MD1 keeps 25 mV margin at Vdiff = -0.4 V, ss 125 C} 1060 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MA2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l31 lab=d2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l32 lab=d2}
C {devices/lab_pin.sym} 920 630 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l34 lab=vss}
T {matched to MA1} 1060 590 0 0 0.2 0.2 {}
T {fold} 1760 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -80 0 0 {name=MF1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l35 lab=q1}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l36 lab=d1}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l38 lab=vss}
T {copy of I1} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 90 0 0 {name=MF2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l39 lab=q2}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l40 lab=d2}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l42 lab=vss}
T {copy of I2} 1960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MQ1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l44 lab=q1}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l45 lab=q1}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l46 lab=vdd}
T {folds I1 to the supply} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 430 0 0 {name=MQ2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l48 lab=q2}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l49 lab=q2}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l50 lab=vdd}
T {folds I2 to the supply} 1960 420 0 0 0.2 0.2 {}
T {level shift} 2660 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -80 0 0 {name=MP1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -110 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2680 -80 0 0 {name=l52 lab=q1}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l53 lab=g1}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l54 lab=vdd}
T {I1 into RL1; PMOS, because its output conductance is low} 2860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 90 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2680 90 0 0 {name=l56 lab=q2}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l57 lab=g2}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l58 lab=vdd}
T {I2 into RL2, so MB carries a constant current} 2860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 260 0 0 {name=RL1 w=0.5u l=15.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 230 0 1 {name=l59 lab=g1}
C {devices/lab_pin.sym} 2700 290 0 1 {name=l60 lab=gn}
T {8.1 k: Vov of MS rises by I1 RL1} 2860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 430 0 0 {name=RL2 w=0.5u l=15.52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 400 0 1 {name=l61 lab=g2}
C {devices/lab_pin.sym} 2700 460 0 1 {name=l62 lab=gn}
T {matches RL1} 2860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MB l=1u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l63 lab=gn}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l64 lab=gn}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l66 lab=vss}
T {base diode, 2 um fingers as in every square-law device} 2860 590 0 0 0.2 0.2 {}
T {constant} 3560 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -80 0 0 {name=MPC l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -110 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3580 -80 0 0 {name=l68 lab=pb}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l69 lab=gc}
C {devices/lab_pin.sym} 3620 -80 0 1 {name=l70 lab=vdd}
T {two nref units} 3760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 90 0 0 {name=RC w=0.5u l=49.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 60 0 1 {name=l71 lab=gc}
C {devices/lab_pin.sym} 3600 120 0 1 {name=l72 lab=gn}
T {25.2 k sets the constant near 60 % of the sum} 3760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=MC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l73 lab=sq}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l74 lab=gc}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l76 lab=vss}
T {square-law constant, tracks MS over process} 3760 250 0 0 0.2 0.2 {}
T {second branch} 4460 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -80 0 0 {name=MK1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -110 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 4480 -80 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l79 lab=gb}
C {devices/lab_pin.sym} 4520 -80 0 1 {name=l80 lab=vdd}
T {copy of I1} 4660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 90 0 0 {name=MK2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 60 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 4480 90 0 0 {name=l82 lab=q2}
C {devices/lab_pin.sym} 4520 120 0 1 {name=l83 lab=gn}
C {devices/lab_pin.sym} 4520 90 0 1 {name=l84 lab=vdd}
T {copy of I2 keeps the base current constant} 4660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 260 0 0 {name=MOF l=2u w=5.79u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l85 lab=gb}
C {devices/lab_pin.sym} 4480 260 0 0 {name=l86 lab=nref}
C {devices/lab_pin.sym} 4520 290 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 4520 260 0 1 {name=l88 lab=vss}
T {2.9 nref units set the turn-on} 4660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 430 0 0 {name=RB w=0.5u l=34.30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4500 400 0 1 {name=l89 lab=gb}
C {devices/lab_pin.sym} 4500 460 0 1 {name=l90 lab=gn}
T {17.6 k} 4660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=M2 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 570 0 1 {name=l91 lab=sq}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l92 lab=gb}
C {devices/lab_pin.sym} 4520 630 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 4520 600 0 1 {name=l94 lab=vss}
T {turns on below Vdiff = 0 for the reach} 4660 590 0 0 0.2 0.2 {}
T {square law} 5360 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -80 0 0 {name=MS l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -110 0 1 {name=l95 lab=sq}
C {devices/lab_pin.sym} 5380 -80 0 0 {name=l96 lab=g1}
C {devices/lab_pin.sym} 5420 -50 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 5420 -80 0 1 {name=l98 lab=vss}
T {main square-law device} 5560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 90 0 0 {name=MPS l=0.5u w=53.9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 60 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 5380 90 0 0 {name=l100 lab=sq}
C {devices/lab_pin.sym} 5420 120 0 1 {name=l101 lab=sq}
C {devices/lab_pin.sym} 5420 90 0 1 {name=l102 lab=vdd}
T {sums the branches, wide for low Vsg} 5560 80 0 0 0.2 0.2 {}
T {outputs} 6260 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -80 0 0 {name=MPM l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -110 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 6280 -80 0 0 {name=l104 lab=sq}
C {devices/lab_pin.sym} 6320 -50 0 1 {name=l105 lab=vbn}
C {devices/lab_pin.sym} 6320 -80 0 1 {name=l106 lab=vdd}
T {Icp = 0.89 of the sum} 6460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 90 0 0 {name=MNB l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 60 0 1 {name=l107 lab=vbn}
C {devices/lab_pin.sym} 6280 90 0 0 {name=l108 lab=vbn}
C {devices/lab_pin.sym} 6320 120 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 6320 90 0 1 {name=l110 lab=vss}
T {copy of the starving NMOS} 6460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 260 0 0 {name=MNP l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 230 0 1 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 6280 260 0 0 {name=l112 lab=vbn}
C {devices/lab_pin.sym} 6320 290 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 6320 260 0 1 {name=l114 lab=vss}
T {Icp to the PMOS side} 6460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 430 0 0 {name=MPB l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 400 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 6280 430 0 0 {name=l116 lab=vbp}
C {devices/lab_pin.sym} 6320 460 0 1 {name=l117 lab=vbp}
C {devices/lab_pin.sym} 6320 430 0 1 {name=l118 lab=vdd}
T {copy of the starving PMOS} 6460 420 0 0 0.2 0.2 {}
