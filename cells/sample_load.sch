v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
sample_load.sch    ADC sampling switch and hold capacitor
----------------------------------------------------------------} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 -120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -240 -90 0 0 {name=p4 lab=vin}
C {devices/iopin.sym} -240 -60 0 0 {name=p5 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=hold}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
T {about 50 ohm on, tracks 100 fF well inside a 1 ns track phase} 80 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 1 {name=l5 lab=hold}
C {devices/lab_pin.sym} 0 90 0 1 {name=l6 lab=vss}
T {100 fF hold capacitor of one sub-ADC} 80 50 0 0 0.2 0.2 {}
