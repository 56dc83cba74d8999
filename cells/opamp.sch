v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp.sch    Chopped two-stage Miller op-amp with CMFB} -1900 -940 0 0 0.4 0.4 {}
T {Input chopper} -1700 -740 0 0 0.3 0.3 {}
T {straight} -1420 -695 0 0 0.15 0.15 {}
T {crossed} -1420 -370 0 0 0.15 0.15 {}
T {PMOS carries the switch
at vcm at slow_cold} -1420 -675 0 0 0.15 0.15 {}
T {Inner chopper} -300 -740 0 0 0.3 0.3 {}
T {straight} -20 -695 0 0 0.15 0.15 {}
T {crossed} -20 -370 0 0 0.15 0.15 {}
T {First stage} -1100 -510 0 0 0.3 0.3 {}
T {fast part of the load, small
so the pole at cm stays high} -440 -330 0 0 0.15 0.15 {}
T {slow part behind the lowpass,
long units for matching} -440 -280 0 0 0.15 0.15 {}
T {cascode at the pair density} -580 -180 0 0 0.15 0.15 {}
T {input pair, weak inversion
at 8.75 uA} -580 -60 0 0 0.15 0.15 {}
T {tail, 17.5 uA for the pair
plus the 2.5 uA level-shift return} -660 60 0 0 0.15 0.15 {}
T {Second stage and Miller network} 320 -510 0 0 0.3 0.3 {}
T {21.25 uA common source} 390 -380 0 0 0.15 0.15 {}
T {8.6 kOhm nulling resistor
and 1 pF Miller cap} 390 -295 0 0 0.15 0.15 {}
T {sink cascode} 420 -170 0 0 0.15 0.15 {}
T {21.25 uA sink} 420 -40 0 0 0.15 0.15 {}
T {Bias} -1900 680 0 0 0.3 0.3 {}
T {2.5 uA reference diode,
two 1.25 uA units} -1700 1150 0 0 0.15 0.15 {}
T {2.5 uA into the PMOS
reference diode} -1310 1110 0 0 0.15 0.15 {}
T {holds M3 at the
tail voltage} -1310 960 0 0 0.15 0.15 {}
T {PMOS reference diode,
units of the slow load} -1310 800 0 0 0.15 0.15 {}
T {2.5 uA into the cascode bias diode,
sized so that the CM error has no mean} -930 790 0 0 0.15 0.15 {}
T {density of the cascodes,
so vc - Vgs tracks the pair drains} -930 960 0 0 0.15 0.15 {}
T {45 kOhm, 0.11 V of pair Vds} -930 1060 0 0 0.15 0.15 {}
T {2.5 uA into the sink
cascode bias diode} -470 790 0 0 0.15 0.15 {}
T {density of the
sink cascodes} -470 960 0 0 0.15 0.15 {}
T {60 kOhm, 0.15 V
of sink Vds} -470 1060 0 0 0.15 0.15 {}
T {Common-mode feedback} 0 670 0 0 0.3 0.3 {}
T {sense diode at the slow load unit} 280 760 0 0 0.15 0.15 {}
T {takes the reference side
of the sense pairs} 580 930 0 0 0.15 0.15 {}
T {300 kOhm, with C3 a pole near 0.1 MHz,
far below the CM crossover} 790 750 0 0 0.15 0.15 {}
T {3.75 pF to pb, which falls
with cms at a wake} 1040 900 0 0 0.15 0.15 {}
T {sense pairs, each output
against vcm} 840 1100 0 0 0.15 0.15 {}
T {30 kOhm degeneration holds CM to 10 mV
over 0.24 V differential at slow_cold} 840 1190 0 0 0.15 0.15 {}
T {1.25 uA a sense device} 840 1290 0 0 0.15 0.15 {}
T {Chopper driver} -2000 1490 0 0 0.3 0.3 {}
T {straight NOR, break before make} -1600 1550 0 0 0.15 0.15 {}
T {crossed NOR} -1600 1950 0 0 0.15 0.15 {}
T {chopper phase
complement} -1960 2240 0 0 0.15 0.15 {}
T {switch drivers} -1400 1650 0 0 0.15 0.15 {}
T {Power-down} -860 1490 0 0 0.3 0.3 {}
T {pd inverters} -740 1640 0 0 0.15 0.15 {}
T {parks the PMOS gates} -260 1600 0 0 0.15 0.15 {}
T {turns the output PMOS off} 380 1600 0 0 0.15 0.15 {}
T {parks every NMOS mirror gate} -260 2010 0 0 0.15 0.15 {}
T {parks the sink
cascode gates} 60 2010 0 0 0.15 0.15 {}
T {parks the outputs} 220 2010 0 0 0.15 0.15 {}
C {ipin.sym} -1670 -350 0 0 {name=p1 lab=inp}
C {ipin.sym} -1670 290 0 0 {name=p2 lab=inn}
C {opin.sym} 640 -250 0 0 {name=p3 lab=outp}
C {opin.sym} 800 -250 0 1 {name=p4 lab=outn}
C {ipin.sym} -1540 980 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1860 1070 0 0 {name=p6 lab=ibias}
C {ipin.sym} -800 1785 0 0 {name=p7 lab=pd}
C {ipin.sym} -1980 1735 0 0 {name=p8 lab=chop_phase}
C {iopin.sym} -1860 -870 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1860 -840 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -610 3 1 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -410 3 0 {name=M65 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1500 -520 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1500 -500 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 -650 3 0 {name=l3 sig_type=std_logic lab=sad}
C {lab_pin.sym} -1500 -370 1 0 {name=l4 sig_type=std_logic lab=sab}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -290 3 1 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -90 3 0 {name=M69 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1500 -200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1500 -180 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 -330 3 0 {name=l7 sig_type=std_logic lab=cad}
C {lab_pin.sym} -1500 -50 1 0 {name=l8 sig_type=std_logic lab=cab}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 30 3 1 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 230 3 0 {name=M71 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1500 120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1500 140 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 -10 3 0 {name=l11 sig_type=std_logic lab=cad}
C {lab_pin.sym} -1500 270 1 0 {name=l12 sig_type=std_logic lab=cab}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 350 3 1 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 550 3 0 {name=M67 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1500 440 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1500 460 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 310 3 0 {name=l15 sig_type=std_logic lab=sad}
C {lab_pin.sym} -1500 590 1 0 {name=l16 sig_type=std_logic lab=sab}
C {lab_pin.sym} -1280 -350 0 1 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} -1280 290 0 1 {name=l18 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -610 3 1 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -410 3 0 {name=M73 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -520 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -650 3 0 {name=l21 sig_type=std_logic lab=sad}
C {lab_pin.sym} -100 -370 1 0 {name=l22 sig_type=std_logic lab=sab}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -290 3 1 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -90 3 0 {name=M77 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -180 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -330 3 0 {name=l25 sig_type=std_logic lab=cad}
C {lab_pin.sym} -100 -50 1 0 {name=l26 sig_type=std_logic lab=cab}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 30 3 1 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 230 3 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 120 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 140 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -10 3 0 {name=l29 sig_type=std_logic lab=cad}
C {lab_pin.sym} -100 270 1 0 {name=l30 sig_type=std_logic lab=cab}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 350 3 1 {name=M74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 550 3 0 {name=M75 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 440 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 460 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 310 3 0 {name=l33 sig_type=std_logic lab=sad}
C {lab_pin.sym} -100 590 1 0 {name=l34 sig_type=std_logic lab=sab}
C {lab_pin.sym} -270 -350 0 0 {name=l35 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -270 290 0 0 {name=l36 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 120 290 0 1 {name=l37 sig_type=std_logic lab=g2n}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=M13 l=2u w=2.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -300 0 0 {name=M11 l=1u w=1.25u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -220 0 1 {name=l38 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -920 -300 0 0 {name=l39 sig_type=std_logic lab=cms}
C {lab_pin.sym} -1060 -300 0 0 {name=l40 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -160 0 0 {name=M9 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -160 0 0 {name=l41 sig_type=std_logic lab=vc}
C {lab_pin.sym} -880 -160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -40 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -100 0 1 {name=l43 sig_type=std_logic lab=ap}
C {lab_pin.sym} -920 -40 0 0 {name=l44 sig_type=std_logic lab=gp}
C {lab_pin.sym} -880 -40 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -300 0 1 {name=M14 l=2u w=2.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -300 0 1 {name=M12 l=1u w=1.25u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -220 0 0 {name=l46 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -640 -300 0 1 {name=l47 sig_type=std_logic lab=cms}
C {lab_pin.sym} -500 -300 0 1 {name=l48 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -160 0 1 {name=M10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -160 0 1 {name=l49 sig_type=std_logic lab=vc}
C {lab_pin.sym} -680 -160 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -40 0 1 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -100 0 0 {name=l51 sig_type=std_logic lab=an}
C {lab_pin.sym} -640 -40 0 1 {name=l52 sig_type=std_logic lab=gn}
C {lab_pin.sym} -680 -40 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 -360 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 90 0 0 {name=M2 l=4u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 30 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} -820 90 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 140 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -350 0 0 {name=M15 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 390 -250 1 0 {name=R2 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 -250 1 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 430 -250 0 1 {name=l59 sig_type=std_logic lab=zp}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -150 0 0 {name=M40 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l60 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 -150 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -20 0 0 {name=M17 l=4u w=8u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 1 {name=l62 sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 -20 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 30 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -350 0 1 {name=M16 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -400 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1050 -250 3 1 {name=R3 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 920 -250 3 1 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -250 0 1 {name=l66 sig_type=std_logic lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -150 0 1 {name=M41 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -150 0 1 {name=l67 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 -150 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -20 0 1 {name=M18 l=4u w=8u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -100 0 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 900 -20 0 1 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -350 1 0 {name=l72 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1100 -350 1 0 {name=l73 sig_type=std_logic lab=g2n}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 1120 0 1 {name=M1 l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 1170 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 1120 0 0 {name=M3 l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 1170 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 980 0 0 {name=M45 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 1050 0 1 {name=l76 sig_type=std_logic lab=pc}
C {lab_pin.sym} -1420 980 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 840 0 1 {name=M4 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1420 790 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 930 0 1 {name=l79 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 840 0 0 {name=M5 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1040 790 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 980 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1040 980 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 885 0 1 {name=l82 sig_type=std_logic lab=vc}
C {sg13g2_pr/rppd.sym} -1040 1070 0 0 {name=R1 w=0.5u l=86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1040 1025 0 1 {name=l83 sig_type=std_logic lab=ls}
C {lab_pin.sym} -1040 1120 0 1 {name=l84 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 840 0 0 {name=M42 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 790 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 840 0 0 {name=l86 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 980 0 0 {name=M43 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 980 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 885 0 1 {name=l88 sig_type=std_logic lab=vb}
C {sg13g2_pr/rppd.sym} -580 1070 0 0 {name=R4 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 1025 0 1 {name=l89 sig_type=std_logic lab=lb}
C {lab_pin.sym} -580 1120 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1120 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1120 0 1 {name=M20 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1120 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 1 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1120 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1120 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1120 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1120 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1120 0 0 {name=l95 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 1120 0 1 {name=l96 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 1120 0 1 {name=l97 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 260 1200 3 0 {name=R8 w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 660 1200 1 0 {name=R9 w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1300 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1300 0 1 {name=M82 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1300 0 0 {name=M83 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1300 0 1 {name=M24 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1175 0 0 {name=l98 sig_type=std_logic lab=ct1}
C {lab_pin.sym} 160 1350 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1175 0 1 {name=l100 sig_type=std_logic lab=ct1b}
C {lab_pin.sym} 360 1350 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1175 0 1 {name=l102 sig_type=std_logic lab=ct2b}
C {lab_pin.sym} 560 1350 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1175 0 0 {name=l104 sig_type=std_logic lab=ct2}
C {lab_pin.sym} 760 1350 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1300 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 1300 0 1 {name=l107 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 1300 0 1 {name=l108 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 950 0 0 {name=M26 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 910 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1020 0 1 {name=l110 sig_type=std_logic lab=cr}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 780 0 0 {name=M25 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 860 0 1 {name=l112 sig_type=std_logic lab=cm}
C {sg13g2_pr/rppd.sym} 860 860 3 0 {name=R7 w=0.5u l=575u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 920 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 940 860 0 1 {name=l113 sig_type=std_logic lab=cms}
C {lab_pin.sym} 940 970 0 1 {name=l114 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 1620 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1620 1580 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 1720 0 0 {name=M49 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1620 1720 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1620 1670 0 1 {name=l117 sig_type=std_logic lab=sn1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1640 1850 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 1850 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1620 1890 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1460 1890 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1660 1720 0 0 {name=l120 sig_type=std_logic lab=cad}
C {lab_pin.sym} -1500 1850 0 0 {name=l121 sig_type=std_logic lab=cad}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 1735 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 1835 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1340 1695 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1340 1875 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 1735 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 1835 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1160 1695 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1160 1875 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1430 1785 0 1 {name=l126 sig_type=std_logic lab=sa}
C {lab_pin.sym} -1280 1785 0 1 {name=l127 sig_type=std_logic lab=sab}
C {lab_pin.sym} -1100 1785 0 1 {name=l128 sig_type=std_logic lab=sad}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 2085 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 2185 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 2045 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 2225 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 2020 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1620 1980 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 2120 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1620 2120 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1620 2070 0 1 {name=l133 sig_type=std_logic lab=cn1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1640 2250 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 2250 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1620 2290 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1460 2290 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1660 2120 0 0 {name=l136 sig_type=std_logic lab=sad}
C {lab_pin.sym} -1500 2250 0 0 {name=l137 sig_type=std_logic lab=sad}
C {lab_pin.sym} -1780 2135 0 1 {name=l138 sig_type=std_logic lab=cpb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 2135 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 2235 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1340 2095 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1340 2275 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 2135 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 2235 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1160 2095 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1160 2275 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1430 2185 0 1 {name=l143 sig_type=std_logic lab=ca}
C {lab_pin.sym} -1280 2185 0 1 {name=l144 sig_type=std_logic lab=cab}
C {lab_pin.sym} -1100 2185 0 1 {name=l145 sig_type=std_logic lab=cad}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1735 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1835 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1695 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 1875 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1735 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1835 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 1695 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1875 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 1785 0 1 {name=l150 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -440 1785 0 1 {name=l151 sig_type=std_logic lab=pdx}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1680 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 1630 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1730 0 1 {name=l153 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1680 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1630 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1730 0 1 {name=l155 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1680 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1730 0 1 {name=l157 sig_type=std_logic lab=cr}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1680 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1630 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1730 0 1 {name=l159 sig_type=std_logic lab=cms}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1680 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1730 0 1 {name=l161 sig_type=std_logic lab=g2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1680 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1630 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1730 0 1 {name=l163 sig_type=std_logic lab=g2n}
C {lab_pin.sym} -300 1740 0 0 {name=l164 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1920 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 1870 0 1 {name=l165 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -200 1970 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1920 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1870 0 1 {name=l167 sig_type=std_logic lab=vc}
C {lab_pin.sym} -40 1970 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1920 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 1 {name=l169 sig_type=std_logic lab=vb}
C {lab_pin.sym} 120 1970 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1920 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1870 0 1 {name=l171 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 1970 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1870 0 1 {name=l173 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 1970 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 1980 0 0 {name=l175 sig_type=std_logic lab=pdx}
N -1560 -590 -1530 -590 {}
N -1560 -590 -1560 -510 {}
N -1560 -510 -1560 -430 {}
N -1560 -430 -1530 -430 {}
N -1470 -590 -1440 -590 {}
N -1440 -590 -1440 -510 {}
N -1440 -510 -1440 -430 {}
N -1470 -430 -1440 -430 {}
N -1500 -590 -1500 -520 {}
N -1500 -500 -1500 -430 {}
N -1500 -650 -1500 -630 {}
N -1500 -390 -1500 -370 {}
N -1560 -270 -1530 -270 {}
N -1560 -270 -1560 -190 {}
N -1560 -190 -1560 -110 {}
N -1560 -110 -1530 -110 {}
N -1470 -270 -1440 -270 {}
N -1440 -270 -1440 -190 {}
N -1440 -190 -1440 -110 {}
N -1470 -110 -1440 -110 {}
N -1500 -270 -1500 -200 {}
N -1500 -180 -1500 -110 {}
N -1500 -330 -1500 -310 {}
N -1500 -70 -1500 -50 {}
N -1560 50 -1530 50 {}
N -1560 50 -1560 130 {}
N -1560 130 -1560 210 {}
N -1560 210 -1530 210 {}
N -1470 50 -1440 50 {}
N -1440 50 -1440 130 {}
N -1440 130 -1440 210 {}
N -1470 210 -1440 210 {}
N -1500 50 -1500 120 {}
N -1500 140 -1500 210 {}
N -1500 -10 -1500 10 {}
N -1500 250 -1500 270 {}
N -1560 370 -1530 370 {}
N -1560 370 -1560 450 {}
N -1560 450 -1560 530 {}
N -1560 530 -1530 530 {}
N -1470 370 -1440 370 {}
N -1440 370 -1440 450 {}
N -1440 450 -1440 530 {}
N -1470 530 -1440 530 {}
N -1500 370 -1500 440 {}
N -1500 460 -1500 530 {}
N -1500 310 -1500 330 {}
N -1500 570 -1500 590 {}
N -1610 -510 -1560 -510 {}
N -1610 -510 -1610 -350 {}
N -1610 -350 -1610 -190 {}
N -1610 -190 -1560 -190 {}
N -1610 130 -1560 130 {}
N -1610 130 -1610 290 {}
N -1610 290 -1610 450 {}
N -1610 450 -1560 450 {}
N -1440 -510 -1390 -510 {}
N -1390 -510 -1390 -350 {}
N -1390 -350 -1390 130 {}
N -1440 130 -1390 130 {}
N -1440 -190 -1340 -190 {}
N -1340 -190 -1340 290 {}
N -1340 290 -1340 450 {}
N -1440 450 -1340 450 {}
N -1670 -350 -1610 -350 {}
N -1670 290 -1610 290 {}
N -1390 -350 -1280 -350 {}
N -1340 290 -1280 290 {}
N -160 -590 -130 -590 {}
N -160 -590 -160 -510 {}
N -160 -510 -160 -430 {}
N -160 -430 -130 -430 {}
N -70 -590 -40 -590 {}
N -40 -590 -40 -510 {}
N -40 -510 -40 -430 {}
N -70 -430 -40 -430 {}
N -100 -590 -100 -520 {}
N -100 -500 -100 -430 {}
N -100 -650 -100 -630 {}
N -100 -390 -100 -370 {}
N -160 -270 -130 -270 {}
N -160 -270 -160 -190 {}
N -160 -190 -160 -110 {}
N -160 -110 -130 -110 {}
N -70 -270 -40 -270 {}
N -40 -270 -40 -190 {}
N -40 -190 -40 -110 {}
N -70 -110 -40 -110 {}
N -100 -270 -100 -200 {}
N -100 -180 -100 -110 {}
N -100 -330 -100 -310 {}
N -100 -70 -100 -50 {}
N -160 50 -130 50 {}
N -160 50 -160 130 {}
N -160 130 -160 210 {}
N -160 210 -130 210 {}
N -70 50 -40 50 {}
N -40 50 -40 130 {}
N -40 130 -40 210 {}
N -70 210 -40 210 {}
N -100 50 -100 120 {}
N -100 140 -100 210 {}
N -100 -10 -100 10 {}
N -100 250 -100 270 {}
N -160 370 -130 370 {}
N -160 370 -160 450 {}
N -160 450 -160 530 {}
N -160 530 -130 530 {}
N -70 370 -40 370 {}
N -40 370 -40 450 {}
N -40 450 -40 530 {}
N -70 530 -40 530 {}
N -100 370 -100 440 {}
N -100 460 -100 530 {}
N -100 310 -100 330 {}
N -100 570 -100 590 {}
N -210 -510 -160 -510 {}
N -210 -510 -210 -350 {}
N -210 -350 -210 -190 {}
N -210 -190 -160 -190 {}
N -210 130 -160 130 {}
N -210 130 -210 290 {}
N -210 290 -210 450 {}
N -210 450 -160 450 {}
N -40 -510 10 -510 {}
N 10 -510 10 -350 {}
N 10 -350 10 130 {}
N -40 130 10 130 {}
N -40 -190 60 -190 {}
N 60 -190 60 290 {}
N 60 290 60 450 {}
N -40 450 60 450 {}
N -270 -350 -210 -350 {}
N -270 290 -210 290 {}
N 10 -350 120 -350 {}
N 60 290 120 290 {}
N -880 -330 -880 -300 {}
N -1020 -330 -1020 -300 {}
N -880 -360 -880 -330 {}
N -1020 -360 -1020 -330 {}
N -1020 -270 -1020 -250 {}
N -1020 -250 -880 -250 {}
N -880 -270 -880 -250 {}
N -880 -250 -880 -220 {}
N -880 -220 -880 -190 {}
N -880 -130 -880 -100 {}
N -880 -100 -880 -70 {}
N -880 -10 -880 10 {}
N -880 10 -780 10 {}
N -680 -330 -680 -300 {}
N -540 -330 -540 -300 {}
N -680 -360 -680 -330 {}
N -540 -360 -540 -330 {}
N -540 -270 -540 -250 {}
N -680 -250 -540 -250 {}
N -680 -270 -680 -250 {}
N -680 -250 -680 -220 {}
N -680 -220 -680 -190 {}
N -680 -130 -680 -100 {}
N -680 -100 -680 -70 {}
N -680 -10 -680 10 {}
N -780 10 -680 10 {}
N -1020 -360 -880 -360 {}
N -880 -360 -680 -360 {}
N -680 -360 -540 -360 {}
N -780 90 -780 120 {}
N -780 10 -780 30 {}
N -780 30 -780 60 {}
N -780 120 -780 140 {}
N 580 -380 580 -350 {}
N 580 -400 580 -380 {}
N 580 -320 580 -250 {}
N 580 -250 580 -180 {}
N 340 -350 540 -350 {}
N 340 -350 340 -250 {}
N 340 -250 360 -250 {}
N 420 -250 430 -250 {}
N 430 -250 490 -250 {}
N 550 -250 580 -250 {}
N 580 -250 640 -250 {}
N 580 -20 580 10 {}
N 580 -120 580 -100 {}
N 580 -100 580 -50 {}
N 580 10 580 30 {}
N 860 -380 860 -350 {}
N 860 -400 860 -380 {}
N 860 -320 860 -250 {}
N 860 -250 860 -180 {}
N 900 -350 1100 -350 {}
N 1100 -350 1100 -250 {}
N 1080 -250 1100 -250 {}
N 950 -250 960 -250 {}
N 960 -250 1020 -250 {}
N 860 -250 890 -250 {}
N 800 -250 860 -250 {}
N 860 -20 860 10 {}
N 860 -120 860 -100 {}
N 860 -100 860 -50 {}
N 860 10 860 30 {}
N 120 -350 340 -350 {}
N -1780 1120 -1780 1150 {}
N -1780 1150 -1780 1170 {}
N -1740 1120 -1720 1120 {}
N -1720 1120 -1460 1120 {}
N -1720 1070 -1720 1120 {}
N -1780 1070 -1720 1070 {}
N -1780 1070 -1780 1090 {}
N -1860 1070 -1780 1070 {}
N -1420 1120 -1420 1150 {}
N -1420 1150 -1420 1170 {}
N -1420 1010 -1420 1050 {}
N -1420 1050 -1420 1090 {}
N -1540 980 -1460 980 {}
N -1420 810 -1420 840 {}
N -1420 790 -1420 810 {}
N -1420 870 -1420 910 {}
N -1420 910 -1420 930 {}
N -1420 930 -1420 950 {}
N -1380 840 -1360 840 {}
N -1360 840 -1080 840 {}
N -1360 840 -1360 910 {}
N -1420 910 -1360 910 {}
N -1040 810 -1040 840 {}
N -1040 790 -1040 810 {}
N -1040 870 -1040 885 {}
N -1040 885 -1040 910 {}
N -1040 910 -1040 950 {}
N -1100 980 -1080 980 {}
N -1100 910 -1100 980 {}
N -1100 910 -1040 910 {}
N -1040 1010 -1040 1025 {}
N -1040 1025 -1040 1040 {}
N -1040 1100 -1040 1120 {}
N -580 810 -580 840 {}
N -580 790 -580 810 {}
N -580 870 -580 885 {}
N -580 885 -580 910 {}
N -580 910 -580 950 {}
N -640 980 -620 980 {}
N -640 910 -640 980 {}
N -640 910 -580 910 {}
N -580 1010 -580 1025 {}
N -580 1025 -580 1040 {}
N -580 1100 -580 1120 {}
N 400 1120 460 1120 {}
N 460 1120 520 1120 {}
N 160 1150 160 1175 {}
N 160 1175 160 1200 {}
N 160 1200 160 1270 {}
N 160 1200 230 1200 {}
N 160 1300 160 1330 {}
N 160 1330 160 1350 {}
N 360 1150 360 1175 {}
N 360 1175 360 1200 {}
N 360 1200 360 1270 {}
N 290 1200 360 1200 {}
N 360 1300 360 1330 {}
N 360 1330 360 1350 {}
N 560 1150 560 1175 {}
N 560 1175 560 1200 {}
N 560 1200 560 1270 {}
N 560 1200 630 1200 {}
N 560 1300 560 1330 {}
N 560 1330 560 1350 {}
N 760 1150 760 1175 {}
N 760 1175 760 1200 {}
N 760 1200 760 1270 {}
N 690 1200 760 1200 {}
N 760 1300 760 1330 {}
N 760 1330 760 1350 {}
N 400 1300 460 1300 {}
N 460 1300 520 1300 {}
N 460 920 460 950 {}
N 460 910 460 920 {}
N 360 1020 360 1090 {}
N 360 1020 460 1020 {}
N 460 1020 520 1020 {}
N 520 1020 560 1020 {}
N 560 1020 560 1090 {}
N 460 980 460 1000 {}
N 460 1000 460 1020 {}
N 400 950 420 950 {}
N 400 950 400 1000 {}
N 400 1000 460 1000 {}
N 160 750 160 780 {}
N 160 730 160 750 {}
N 160 810 160 830 {}
N 160 830 160 860 {}
N 160 860 160 1090 {}
N 100 780 120 780 {}
N 100 780 100 830 {}
N 100 830 160 830 {}
N 160 860 240 860 {}
N 240 860 760 860 {}
N 760 860 760 1090 {}
N 760 860 830 860 {}
N 890 860 940 860 {}
N 940 860 940 890 {}
N 940 950 940 970 {}
N -1620 1590 -1620 1620 {}
N -1620 1580 -1620 1590 {}
N -1620 1650 -1620 1670 {}
N -1620 1670 -1620 1690 {}
N -1620 1850 -1620 1880 {}
N -1620 1880 -1620 1890 {}
N -1460 1850 -1460 1880 {}
N -1460 1880 -1460 1890 {}
N -1620 1750 -1620 1785 {}
N -1620 1785 -1620 1820 {}
N -1620 1785 -1460 1785 {}
N -1460 1785 -1460 1820 {}
N -1740 1620 -1660 1620 {}
N -1740 1620 -1740 1735 {}
N -1740 1735 -1740 1850 {}
N -1740 1850 -1660 1850 {}
N -1340 1705 -1340 1735 {}
N -1340 1835 -1340 1865 {}
N -1340 1695 -1340 1705 {}
N -1340 1865 -1340 1875 {}
N -1340 1765 -1340 1785 {}
N -1340 1785 -1340 1805 {}
N -1400 1735 -1380 1735 {}
N -1400 1735 -1400 1785 {}
N -1400 1785 -1400 1835 {}
N -1400 1835 -1380 1835 {}
N -1160 1705 -1160 1735 {}
N -1160 1835 -1160 1865 {}
N -1160 1695 -1160 1705 {}
N -1160 1865 -1160 1875 {}
N -1160 1765 -1160 1785 {}
N -1160 1785 -1160 1805 {}
N -1220 1735 -1200 1735 {}
N -1220 1735 -1220 1785 {}
N -1220 1785 -1220 1835 {}
N -1220 1835 -1200 1835 {}
N -1460 1785 -1430 1785 {}
N -1430 1785 -1400 1785 {}
N -1340 1785 -1280 1785 {}
N -1280 1785 -1220 1785 {}
N -1160 1785 -1100 1785 {}
N -1820 2055 -1820 2085 {}
N -1820 2185 -1820 2215 {}
N -1820 2045 -1820 2055 {}
N -1820 2215 -1820 2225 {}
N -1820 2115 -1820 2135 {}
N -1820 2135 -1820 2155 {}
N -1880 2085 -1860 2085 {}
N -1880 2085 -1880 2135 {}
N -1880 2135 -1880 2185 {}
N -1880 2185 -1860 2185 {}
N -1620 1990 -1620 2020 {}
N -1620 1980 -1620 1990 {}
N -1620 2050 -1620 2070 {}
N -1620 2070 -1620 2090 {}
N -1620 2250 -1620 2280 {}
N -1620 2280 -1620 2290 {}
N -1460 2250 -1460 2280 {}
N -1460 2280 -1460 2290 {}
N -1620 2150 -1620 2185 {}
N -1620 2185 -1620 2220 {}
N -1620 2185 -1460 2185 {}
N -1460 2185 -1460 2220 {}
N -1740 2020 -1660 2020 {}
N -1740 2020 -1740 2135 {}
N -1740 2135 -1740 2250 {}
N -1740 2250 -1660 2250 {}
N -1820 2135 -1780 2135 {}
N -1780 2135 -1740 2135 {}
N -1340 2105 -1340 2135 {}
N -1340 2235 -1340 2265 {}
N -1340 2095 -1340 2105 {}
N -1340 2265 -1340 2275 {}
N -1340 2165 -1340 2185 {}
N -1340 2185 -1340 2205 {}
N -1400 2135 -1380 2135 {}
N -1400 2135 -1400 2185 {}
N -1400 2185 -1400 2235 {}
N -1400 2235 -1380 2235 {}
N -1160 2105 -1160 2135 {}
N -1160 2235 -1160 2265 {}
N -1160 2095 -1160 2105 {}
N -1160 2265 -1160 2275 {}
N -1160 2165 -1160 2185 {}
N -1160 2185 -1160 2205 {}
N -1220 2135 -1200 2135 {}
N -1220 2135 -1220 2185 {}
N -1220 2185 -1220 2235 {}
N -1220 2235 -1200 2235 {}
N -1460 2185 -1430 2185 {}
N -1430 2185 -1400 2185 {}
N -1340 2185 -1280 2185 {}
N -1280 2185 -1220 2185 {}
N -1160 2185 -1100 2185 {}
N -1980 1735 -1920 1735 {}
N -1920 1735 -1740 1735 {}
N -1920 1735 -1920 2135 {}
N -1920 2135 -1880 2135 {}
N -680 1705 -680 1735 {}
N -680 1835 -680 1865 {}
N -680 1695 -680 1705 {}
N -680 1865 -680 1875 {}
N -680 1765 -680 1785 {}
N -680 1785 -680 1805 {}
N -740 1735 -720 1735 {}
N -740 1735 -740 1785 {}
N -740 1785 -740 1835 {}
N -740 1835 -720 1835 {}
N -500 1705 -500 1735 {}
N -500 1835 -500 1865 {}
N -500 1695 -500 1705 {}
N -500 1865 -500 1875 {}
N -500 1765 -500 1785 {}
N -500 1785 -500 1805 {}
N -560 1735 -540 1735 {}
N -560 1735 -560 1785 {}
N -560 1785 -560 1835 {}
N -560 1835 -540 1835 {}
N -800 1785 -740 1785 {}
N -680 1785 -620 1785 {}
N -620 1785 -560 1785 {}
N -500 1785 -440 1785 {}
N -200 1650 -200 1680 {}
N -200 1630 -200 1650 {}
N -200 1710 -200 1730 {}
N -260 1680 -240 1680 {}
N -260 1680 -260 1740 {}
N -40 1650 -40 1680 {}
N -40 1630 -40 1650 {}
N -40 1710 -40 1730 {}
N -100 1680 -80 1680 {}
N -100 1680 -100 1740 {}
N 120 1650 120 1680 {}
N 120 1630 120 1650 {}
N 120 1710 120 1730 {}
N 60 1680 80 1680 {}
N 60 1680 60 1740 {}
N 280 1650 280 1680 {}
N 280 1630 280 1650 {}
N 280 1710 280 1730 {}
N 220 1680 240 1680 {}
N 220 1680 220 1740 {}
N 440 1650 440 1680 {}
N 440 1630 440 1650 {}
N 440 1710 440 1730 {}
N 380 1680 400 1680 {}
N 380 1680 380 1740 {}
N 600 1650 600 1680 {}
N 600 1630 600 1650 {}
N 600 1710 600 1730 {}
N 540 1680 560 1680 {}
N 540 1680 540 1740 {}
N -300 1740 -260 1740 {}
N -260 1740 -100 1740 {}
N -100 1740 60 1740 {}
N 60 1740 220 1740 {}
N 220 1740 380 1740 {}
N 380 1740 540 1740 {}
N -200 1920 -200 1950 {}
N -200 1870 -200 1890 {}
N -200 1950 -200 1970 {}
N -260 1920 -240 1920 {}
N -260 1920 -260 1980 {}
N -40 1920 -40 1950 {}
N -40 1870 -40 1890 {}
N -40 1950 -40 1970 {}
N -100 1920 -80 1920 {}
N -100 1920 -100 1980 {}
N 120 1920 120 1950 {}
N 120 1870 120 1890 {}
N 120 1950 120 1970 {}
N 60 1920 80 1920 {}
N 60 1920 60 1980 {}
N 280 1920 280 1950 {}
N 280 1870 280 1890 {}
N 280 1950 280 1970 {}
N 220 1920 240 1920 {}
N 220 1920 220 1980 {}
N 440 1920 440 1950 {}
N 440 1870 440 1890 {}
N 440 1950 440 1970 {}
N 380 1920 400 1920 {}
N 380 1920 380 1980 {}
N -300 1980 -260 1980 {}
N -260 1980 -100 1980 {}
N -100 1980 60 1980 {}
N 60 1980 220 1980 {}
N 220 1980 380 1980 {}
