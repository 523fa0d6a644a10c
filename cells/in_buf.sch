v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
in_buf.sch    Reference receiver ending in stage output buffers
----------------------------------------------------------------} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -240 0 0 {name=p3 lab=in}
C {devices/opin.sym} -240 -210 0 0 {name=p4 lab=out}
C {devices/opin.sym} -240 -180 0 0 {name=p5 lab=aux}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l8 lab=n1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l9 lab=vdd}
T {receiver, about 10 fF on the reference input} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 lab=vss}
T {half the PMOS width} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l16 lab=n2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l17 lab=vdd}
T {restores the edge before the buffer copies, 1.5x for their wider inputs} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l18 lab=n2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l21 lab=vss}
T {half the PMOS width} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP3 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l23 lab=n2}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l24 lab=m3}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l25 lab=vdd}
T {copy of the stage output buffer, line side} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=m3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l29 lab=vss}
T {copy of the stage output buffer} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l31 lab=m3}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l32 lab=out}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l33 lab=vdd}
T {same drive as a stage output} 1890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l35 lab=m3}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l37 lab=vss}
T {same drive as a stage output} 1890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP5 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=n2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l40 lab=m5}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l41 lab=vdd}
T {second copy for the sampler clock and detector} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l42 lab=m5}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l43 lab=n2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l45 lab=vss}
T {keeps that load off the line node} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l47 lab=m5}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l48 lab=aux}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l49 lab=vdd}
T {same drive as a stage output} 1890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l50 lab=aux}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l51 lab=m5}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l53 lab=vss}
T {same drive as a stage output} 1890 290 0 0 0.2 0.2 {}
