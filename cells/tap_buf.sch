v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tap_buf.sch    Inverting driver of one ADC switch gate
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=in}
C {devices/opin.sym} -240 -90 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {2x NMOS width for equal rise and fall into the switch gate} 80 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {falling edge into 40 fF in about 30 ps; this edge samples} 80 30 0 0 0.2 0.2 {}
