v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -980 0 0 {name=p1 lab=in1p}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=in1n}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=in2p}
C {ipin.sym} -600 -920 0 0 {name=p4 lab=in2n}
C {opin.sym} -600 -900 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -880 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -860 0 0 {name=p7 lab=ibias}
C {ipin.sym} -600 -840 0 0 {name=p8 lab=pd}
C {iopin.sym} -600 -820 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -800 0 0 {name=p10 lab=vss}
T {preamp.sch    Two NMOS pairs on one rppd load} -600 -1100 0 0 0.2 0.2 {}
T {Loads} -40 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 sig_type=std_logic lab=outp}
T {43 kOhm, 0.46 V drop at 10.6 uA} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R2 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -370 0 1 {name=l4 sig_type=std_logic lab=outn}
T {Pair 1 (top plates)} -40 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=6u w=7u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=in1p}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gm/Id near 8 keeps pair 2 within 10% of its gm over 60 mV at slow_cold; both pairs at one density so gm2/gm1 = 3/14} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=6u w=7u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=in1n}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Pair 2 (integrator outputs)} 560 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M3 l=6u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=in2p}
C {lab_pin.sym} 620 -170 0 1 {name=l15 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 620 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M4 l=6u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=in2n}
C {lab_pin.sym} 920 -170 0 1 {name=l19 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Tail mirror, 1.25 uA a finger} -40 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M5 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 100 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {5 uA reference diode} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=2u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {17.5 uA at 5 uA in} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3.75 uA at 5 uA in} 660 80 0 0 0.2 0.2 {}
T {Power-down} -40 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l34 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 400 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l42 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 280 400 0 0 {name=l43 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 450 0 0 {name=l50 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 620 480 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pulls the mirror gate low in power-down} 660 430 0 0 0.2 0.2 {}
