v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -980 0 0 {name=p1 lab=vref}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=pd}
C {ipin.sym} -600 -840 0 0 {name=p8 lab=reset}
C {opin.sym} -600 -940 0 0 {name=p3 lab=ibias_opamp}
C {opin.sym} -600 -920 0 0 {name=p4 lab=ibias_preamp}
C {opin.sym} -600 -900 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -880 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p7 lab=vss}
T {bias.sch    Constant-gm bias, start-up and vcm divider} -600 -1100 0 0 0.2 0.2 {}
T {Constant-gm core} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {5 uA a branch at typ} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {K = 4} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=R1 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 1 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 130 0 1 {name=l10 sig_type=std_logic lab=vss}
T {20 kOhm, gm of M1 = ln(4)/R in weak inversion} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -200 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -200 0 0 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {Outputs} 560 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l20 sig_type=std_logic lab=ibias_opamp}
C {lab_pin.sym} 580 -200 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {2.5 uA, half the core branch} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l24 sig_type=std_logic lab=ibias_preamp}
C {lab_pin.sym} 880 -200 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {5 uA} 960 -220 0 0 0.2 0.2 {}
T {Start-up} -40 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l28 sig_type=std_logic lab=su}
C {lab_pin.sym} -20 -500 0 0 {name=l29 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 20 -500 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {weak pull-up, overridden by M8 once the core runs} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l31 sig_type=std_logic lab=su}
C {lab_pin.sym} 280 -500 0 0 {name=l32 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 -470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 -500 0 0 {name=l36 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 -470 0 1 {name=l37 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 -500 0 1 {name=l38 sig_type=std_logic lab=vss}
T {feeds the core while su is high, until ngate rises} 660 -520 0 0 0.2 0.2 {}
T {Power-down} -40 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l40 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 400 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 500 0 0 {name=l44 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 530 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l48 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 280 400 0 0 {name=l49 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l51 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 280 500 0 0 {name=l52 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 530 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l56 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 400 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l59 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 880 400 0 0 {name=l60 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 920 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l63 sig_type=std_logic lab=su}
C {lab_pin.sym} 1180 400 0 0 {name=l64 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1220 430 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Vcm divider, always on} -40 690 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2 w=0.5e-6 l=672e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l67 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 830 0 1 {name=l68 sig_type=std_logic lab=vcm}
T {350 kOhm, 1 uA from vref} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R3 w=0.5e-6 l=1248e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 930 0 1 {name=l70 sig_type=std_logic lab=vss}
T {650 kOhm} 40 880 0 0 0.2 0.2 {}
T {Vcm divider, on during resets} 260 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M17 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l71 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 830 0 1 {name=l72 sig_type=std_logic lab=vreft}
C {lab_pin.sym} 280 800 0 0 {name=l73 sig_type=std_logic lab=swb}
C {lab_pin.sym} 320 800 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {20 uA from vref. The 11.6 kOhm source charges 30 pF of top plates and 11.3 pF of decoupling from 0 V within the 10.7 us wake wait} 360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R4 w=1e-6 l=66.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l75 sig_type=std_logic lab=vreft}
C {lab_pin.sym} 400 930 0 1 {name=l76 sig_type=std_logic lab=vcm}
T {17 kOhm, with M17 sets vcm = 0.65 vref} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R5 w=1e-6 l=124.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 1030 0 1 {name=l78 sig_type=std_logic lab=vcmb}
T {32 kOhm} 440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M18 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l79 sig_type=std_logic lab=vcmb}
C {lab_pin.sym} 280 1100 0 0 {name=l80 sig_type=std_logic lab=sw}
C {lab_pin.sym} 320 1130 0 1 {name=l81 sig_type=std_logic lab=stack}
C {lab_pin.sym} 320 1100 0 1 {name=l82 sig_type=std_logic lab=vss}
T {stacked pair: a single switch of the first 80 uA divider leaked 0.14 uA at fast_hot and pulled vcm 30 mV low in power-down} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M19 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l83 sig_type=std_logic lab=stack}
C {lab_pin.sym} 280 1200 0 0 {name=l84 sig_type=std_logic lab=sw}
C {lab_pin.sym} 320 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Decoupling} 760 790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l89 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 930 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C3 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1200 930 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 870 0 1 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 930 0 1 {name=l88 sig_type=std_logic lab=vss}
T {11.3 pF in three units: the switch-off of the first 80 uA divider kicked vcm by 8 mV into 3.8 pF, and the CM error passed 10 mV at one crossed corner} 840 820 0 0 0.2 0.2 {}
T {Divider switch: reset and not pd} 1460 590 0 0 0.3 0.3 {}
T {the divider runs only while the top plates or the integrator are reset, to save reference current} 1460 620 0 0 0.2 0.2 {}
T {fast, matched edges: the two halves of the divider must turn off together, or vcm runs towards one rail in between} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=lm20_0 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1480 700 0 0 {name=lm20_1 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 730 0 1 {name=lm20_2 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1520 700 0 1 {name=lm20_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=lm21_0 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1480 800 0 0 {name=lm21_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 830 0 1 {name=lm21_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=lm21_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=lm22_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=lm22_1 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1820 730 0 1 {name=lm22_2 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1820 700 0 1 {name=lm22_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=lm23_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=lm23_1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1820 830 0 1 {name=lm23_2 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1820 800 0 1 {name=lm23_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=lm24_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 700 0 0 {name=lm24_1 sig_type=std_logic lab=swb}
C {lab_pin.sym} 2120 730 0 1 {name=lm24_2 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2120 700 0 1 {name=lm24_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=lm25_0 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2080 800 0 0 {name=lm25_1 sig_type=std_logic lab=swb}
C {lab_pin.sym} 2120 830 0 1 {name=lm25_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=lm25_3 sig_type=std_logic lab=vss}
