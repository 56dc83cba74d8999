v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch  Transmission gate with its own inverter} -200 -260 0 0 0.4 0.4 {}
T {unit switch; widen with m on the tgate instance itself, since ngspice hands an m given to a parent down as a parameter that this cell has no place for} -200 100 0 0 0.25 0.25 {}
T {PMOS twice the NMOS for a flat on-resistance} 160 60 0 0 0.2 0.2 {}
T {enable inverter for the PMOS gate} 380 60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=enb}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
