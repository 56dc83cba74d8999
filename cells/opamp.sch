v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp.sch    Chopped two-stage Miller op-amp with CMFB} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -290 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -230 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=pd}
C {ipin.sym} -400 -110 0 0 {name=p8 lab=chop_phase}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {2.5 uA reference diode, two 1.25 uA units} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=4u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {20 uA tail, 17.5 uA for the pair plus the 2.5 uA level-shift return} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {1.25 uA into the PMOS reference diode} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference diode at the load unit} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA into the cascode bias diode} 1640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {density of the cascodes, so vc - Vgs tracks the pair drains} 2040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5u l=86u model=rppd body=vss spiceprefix=X b=0 m=1}
T {45 kOhm, 0.11 V of pair Vds} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak inversion at 8.75 uA} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M9 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode at the pair density} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M11 l=1u w=1.25u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {fast part of the load, small for a high pole at cm} 2040 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=1u w=1.25u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M13 l=2u w=2.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
T {slow part behind the lowpass, large for matching} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M14 l=2u w=2.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R7 w=0.5u l=575u model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 kOhm, with C3 a pole near 0.1 MHz, far below the CM crossover} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M15 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {21.25 uA common source} 2040 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M16 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M17 l=4u w=8u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
T {21.25 uA sink} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M18 l=4u w=8u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M40 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink cascode} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M41 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M42 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA into the sink cascode bias diode} 2040 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M43 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {density of the sink cascodes} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R4 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
T {60 kOhm, 0.15 V of sink Vds} 440 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the sink cascode gates} 840 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {Miller cap} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R2 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor} 2040 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R3 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense pairs, each output against vcm} 440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M20 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.25 uA a sense device, degenerated} 2040 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M82 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R8 w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
T {source degeneration widens the sense range} 440 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M24 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M83 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=R9 w=0.5u l=57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M25 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {sense diode at the load unit} 2040 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M26 l=2u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {takes the reference side of the sense pairs} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M45 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds M3 at the tail voltage} 440 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverters} 840 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks every NMOS mirror gate} 40 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks the PMOS gates} 840 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the output PMOS off} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the outputs} 840 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {chopper phase complement} 1640 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {straight NOR, break before make} 40 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=M49 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {crossed NOR} 1640 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch drivers} 840 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3600 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input chopper, straight} 1640 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3600 0 0 {name=M65 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS carries the switch at vcm at slow_cold} 2040 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=M67 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3900 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input chopper, crossed} 840 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=M69 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3900 0 0 {name=M71 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inner chopper, straight} 40 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=M73 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4200 0 0 {name=M74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4200 0 0 {name=M75 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4200 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inner chopper, crossed} 1640 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4200 0 0 {name=M77 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=pc}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=vc}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vc}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vc}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=ls}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=ls}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=ap}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=gp}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=an}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=gn}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=o1p}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=vc}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=o1n}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=vc}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=an}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=o1p}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=cm}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=o1n}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=cm}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=o1p}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=cms}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l55 lab=o1n}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=cms}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1200 570 0 1 {name=l59 lab=cm}
C {lab_pin.sym} 1200 630 0 1 {name=l60 lab=cms}
C {lab_pin.sym} 1600 570 0 1 {name=l61 lab=cms}
C {lab_pin.sym} 1600 630 0 1 {name=l62 lab=pb}
C {lab_pin.sym} 2020 630 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 1980 600 0 0 {name=l64 lab=g2p}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=g2n}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 420 870 0 1 {name=l71 lab=sp}
C {lab_pin.sym} 380 900 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 420 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 820 870 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 780 900 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 820 930 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 870 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=vb}
C {lab_pin.sym} 1220 930 0 1 {name=l81 lab=sp}
C {lab_pin.sym} 1220 900 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1620 870 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=vb}
C {lab_pin.sym} 1620 930 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 1620 900 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l87 lab=vb}
C {lab_pin.sym} 1980 900 0 0 {name=l88 lab=pb}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=vb}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=vb}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=lb}
C {lab_pin.sym} 20 1200 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 400 1170 0 1 {name=l95 lab=lb}
C {lab_pin.sym} 400 1230 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 820 1170 0 1 {name=l97 lab=vb}
C {lab_pin.sym} 780 1200 0 0 {name=l98 lab=pdx}
C {lab_pin.sym} 820 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1200 1170 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 1200 1230 0 1 {name=l102 lab=zp}
C {lab_pin.sym} 1600 1170 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 1600 1230 0 1 {name=l104 lab=zn}
C {lab_pin.sym} 2000 1170 0 1 {name=l105 lab=zp}
C {lab_pin.sym} 2000 1230 0 1 {name=l106 lab=g2p}
C {lab_pin.sym} 0 1470 0 1 {name=l107 lab=zn}
C {lab_pin.sym} 0 1530 0 1 {name=l108 lab=g2n}
C {lab_pin.sym} 420 1470 0 1 {name=l109 lab=cm}
C {lab_pin.sym} 380 1500 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 420 1530 0 1 {name=l111 lab=ct1}
C {lab_pin.sym} 420 1500 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 820 1470 0 1 {name=l113 lab=cr}
C {lab_pin.sym} 780 1500 0 0 {name=l114 lab=vcm}
C {lab_pin.sym} 820 1530 0 1 {name=l115 lab=ct1b}
C {lab_pin.sym} 820 1500 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1220 1470 0 1 {name=l117 lab=cm}
C {lab_pin.sym} 1180 1500 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1220 1530 0 1 {name=l119 lab=ct2}
C {lab_pin.sym} 1220 1500 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1620 1470 0 1 {name=l121 lab=cr}
C {lab_pin.sym} 1580 1500 0 0 {name=l122 lab=vcm}
C {lab_pin.sym} 1620 1530 0 1 {name=l123 lab=ct2b}
C {lab_pin.sym} 1620 1500 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2020 1470 0 1 {name=l125 lab=ct1}
C {lab_pin.sym} 1980 1500 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 2020 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 20 1770 0 1 {name=l129 lab=ct1b}
C {lab_pin.sym} -20 1800 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 20 1830 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 400 1770 0 1 {name=l133 lab=ct1}
C {lab_pin.sym} 400 1830 0 1 {name=l134 lab=ct1b}
C {lab_pin.sym} 820 1770 0 1 {name=l135 lab=ct2}
C {lab_pin.sym} 780 1800 0 0 {name=l136 lab=ibias}
C {lab_pin.sym} 820 1830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1220 1770 0 1 {name=l139 lab=ct2b}
C {lab_pin.sym} 1180 1800 0 0 {name=l140 lab=ibias}
C {lab_pin.sym} 1220 1830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1600 1770 0 1 {name=l143 lab=ct2}
C {lab_pin.sym} 1600 1830 0 1 {name=l144 lab=ct2b}
C {lab_pin.sym} 2020 1830 0 1 {name=l145 lab=cm}
C {lab_pin.sym} 1980 1800 0 0 {name=l146 lab=cm}
C {lab_pin.sym} 2020 1770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l149 lab=cr}
C {lab_pin.sym} -20 2100 0 0 {name=l150 lab=cr}
C {lab_pin.sym} 20 2070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 420 2070 0 1 {name=l153 lab=pb}
C {lab_pin.sym} 380 2100 0 0 {name=l154 lab=vcm}
C {lab_pin.sym} 420 2130 0 1 {name=l155 lab=pc}
C {lab_pin.sym} 420 2100 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 820 2130 0 1 {name=l157 lab=pdb}
C {lab_pin.sym} 780 2100 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 820 2070 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 820 2100 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1220 2070 0 1 {name=l161 lab=pdb}
C {lab_pin.sym} 1180 2100 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 1220 2130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1620 2130 0 1 {name=l165 lab=pdx}
C {lab_pin.sym} 1580 2100 0 0 {name=l166 lab=pdb}
C {lab_pin.sym} 1620 2070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1620 2100 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 2020 2070 0 1 {name=l169 lab=pdx}
C {lab_pin.sym} 1980 2100 0 0 {name=l170 lab=pdb}
C {lab_pin.sym} 2020 2130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 20 2370 0 1 {name=l173 lab=ibias}
C {lab_pin.sym} -20 2400 0 0 {name=l174 lab=pdx}
C {lab_pin.sym} 20 2430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 420 2370 0 1 {name=l177 lab=vc}
C {lab_pin.sym} 380 2400 0 0 {name=l178 lab=pdx}
C {lab_pin.sym} 420 2430 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 820 2430 0 1 {name=l181 lab=pb}
C {lab_pin.sym} 780 2400 0 0 {name=l182 lab=pdb}
C {lab_pin.sym} 820 2370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 820 2400 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1220 2430 0 1 {name=l185 lab=cm}
C {lab_pin.sym} 1180 2400 0 0 {name=l186 lab=pdb}
C {lab_pin.sym} 1220 2370 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1220 2400 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1620 2430 0 1 {name=l189 lab=cr}
C {lab_pin.sym} 1580 2400 0 0 {name=l190 lab=pdb}
C {lab_pin.sym} 1620 2370 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1620 2400 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 2020 2430 0 1 {name=l193 lab=cms}
C {lab_pin.sym} 1980 2400 0 0 {name=l194 lab=pdb}
C {lab_pin.sym} 2020 2370 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2020 2400 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l197 lab=g2p}
C {lab_pin.sym} -20 2700 0 0 {name=l198 lab=pdb}
C {lab_pin.sym} 20 2670 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 20 2700 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 420 2730 0 1 {name=l201 lab=g2n}
C {lab_pin.sym} 380 2700 0 0 {name=l202 lab=pdb}
C {lab_pin.sym} 420 2670 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 420 2700 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 820 2670 0 1 {name=l205 lab=outp}
C {lab_pin.sym} 780 2700 0 0 {name=l206 lab=pdx}
C {lab_pin.sym} 820 2730 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 820 2700 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1220 2670 0 1 {name=l209 lab=outn}
C {lab_pin.sym} 1180 2700 0 0 {name=l210 lab=pdx}
C {lab_pin.sym} 1220 2730 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1220 2700 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1620 2730 0 1 {name=l213 lab=cpb}
C {lab_pin.sym} 1580 2700 0 0 {name=l214 lab=chop_phase}
C {lab_pin.sym} 1620 2670 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1620 2700 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 2020 2670 0 1 {name=l217 lab=cpb}
C {lab_pin.sym} 1980 2700 0 0 {name=l218 lab=chop_phase}
C {lab_pin.sym} 2020 2730 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2020 2700 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 20 3030 0 1 {name=l221 lab=sn1}
C {lab_pin.sym} -20 3000 0 0 {name=l222 lab=chop_phase}
C {lab_pin.sym} 20 2970 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 420 3030 0 1 {name=l225 lab=sa}
C {lab_pin.sym} 380 3000 0 0 {name=l226 lab=cad}
C {lab_pin.sym} 420 2970 0 1 {name=l227 lab=sn1}
C {lab_pin.sym} 420 3000 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 820 2970 0 1 {name=l229 lab=sa}
C {lab_pin.sym} 780 3000 0 0 {name=l230 lab=chop_phase}
C {lab_pin.sym} 820 3030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 820 3000 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1220 2970 0 1 {name=l233 lab=sa}
C {lab_pin.sym} 1180 3000 0 0 {name=l234 lab=cad}
C {lab_pin.sym} 1220 3030 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1220 3000 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 1620 3030 0 1 {name=l237 lab=cn1}
C {lab_pin.sym} 1580 3000 0 0 {name=l238 lab=cpb}
C {lab_pin.sym} 1620 2970 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1620 3000 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 2020 3030 0 1 {name=l241 lab=ca}
C {lab_pin.sym} 1980 3000 0 0 {name=l242 lab=sad}
C {lab_pin.sym} 2020 2970 0 1 {name=l243 lab=cn1}
C {lab_pin.sym} 2020 3000 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 20 3270 0 1 {name=l245 lab=ca}
C {lab_pin.sym} -20 3300 0 0 {name=l246 lab=cpb}
C {lab_pin.sym} 20 3330 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 420 3270 0 1 {name=l249 lab=ca}
C {lab_pin.sym} 380 3300 0 0 {name=l250 lab=sad}
C {lab_pin.sym} 420 3330 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 420 3300 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 820 3330 0 1 {name=l253 lab=sab}
C {lab_pin.sym} 780 3300 0 0 {name=l254 lab=sa}
C {lab_pin.sym} 820 3270 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 820 3300 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 1220 3270 0 1 {name=l257 lab=sab}
C {lab_pin.sym} 1180 3300 0 0 {name=l258 lab=sa}
C {lab_pin.sym} 1220 3330 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1220 3300 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 1620 3330 0 1 {name=l261 lab=sad}
C {lab_pin.sym} 1580 3300 0 0 {name=l262 lab=sab}
C {lab_pin.sym} 1620 3270 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1620 3300 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 2020 3270 0 1 {name=l265 lab=sad}
C {lab_pin.sym} 1980 3300 0 0 {name=l266 lab=sab}
C {lab_pin.sym} 2020 3330 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2020 3300 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 20 3630 0 1 {name=l269 lab=cab}
C {lab_pin.sym} -20 3600 0 0 {name=l270 lab=ca}
C {lab_pin.sym} 20 3570 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 420 3570 0 1 {name=l273 lab=cab}
C {lab_pin.sym} 380 3600 0 0 {name=l274 lab=ca}
C {lab_pin.sym} 420 3630 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 420 3600 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 820 3630 0 1 {name=l277 lab=cad}
C {lab_pin.sym} 780 3600 0 0 {name=l278 lab=cab}
C {lab_pin.sym} 820 3570 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 820 3600 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 1220 3570 0 1 {name=l281 lab=cad}
C {lab_pin.sym} 1180 3600 0 0 {name=l282 lab=cab}
C {lab_pin.sym} 1220 3630 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1220 3600 0 1 {name=l284 lab=vss}
C {lab_pin.sym} 1620 3570 0 1 {name=l285 lab=inp}
C {lab_pin.sym} 1580 3600 0 0 {name=l286 lab=sad}
C {lab_pin.sym} 1620 3630 0 1 {name=l287 lab=gp}
C {lab_pin.sym} 1620 3600 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 2020 3630 0 1 {name=l289 lab=gp}
C {lab_pin.sym} 1980 3600 0 0 {name=l290 lab=sab}
C {lab_pin.sym} 2020 3570 0 1 {name=l291 lab=inp}
C {lab_pin.sym} 2020 3600 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 20 3870 0 1 {name=l293 lab=inn}
C {lab_pin.sym} -20 3900 0 0 {name=l294 lab=sad}
C {lab_pin.sym} 20 3930 0 1 {name=l295 lab=gn}
C {lab_pin.sym} 20 3900 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 420 3930 0 1 {name=l297 lab=gn}
C {lab_pin.sym} 380 3900 0 0 {name=l298 lab=sab}
C {lab_pin.sym} 420 3870 0 1 {name=l299 lab=inn}
C {lab_pin.sym} 420 3900 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 820 3870 0 1 {name=l301 lab=inp}
C {lab_pin.sym} 780 3900 0 0 {name=l302 lab=cad}
C {lab_pin.sym} 820 3930 0 1 {name=l303 lab=gn}
C {lab_pin.sym} 820 3900 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 1220 3930 0 1 {name=l305 lab=gn}
C {lab_pin.sym} 1180 3900 0 0 {name=l306 lab=cab}
C {lab_pin.sym} 1220 3870 0 1 {name=l307 lab=inp}
C {lab_pin.sym} 1220 3900 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 1620 3870 0 1 {name=l309 lab=inn}
C {lab_pin.sym} 1580 3900 0 0 {name=l310 lab=cad}
C {lab_pin.sym} 1620 3930 0 1 {name=l311 lab=gp}
C {lab_pin.sym} 1620 3900 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 2020 3930 0 1 {name=l313 lab=gp}
C {lab_pin.sym} 1980 3900 0 0 {name=l314 lab=cab}
C {lab_pin.sym} 2020 3870 0 1 {name=l315 lab=inn}
C {lab_pin.sym} 2020 3900 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 20 4170 0 1 {name=l317 lab=o1p}
C {lab_pin.sym} -20 4200 0 0 {name=l318 lab=sad}
C {lab_pin.sym} 20 4230 0 1 {name=l319 lab=g2p}
C {lab_pin.sym} 20 4200 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 420 4230 0 1 {name=l321 lab=g2p}
C {lab_pin.sym} 380 4200 0 0 {name=l322 lab=sab}
C {lab_pin.sym} 420 4170 0 1 {name=l323 lab=o1p}
C {lab_pin.sym} 420 4200 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 820 4170 0 1 {name=l325 lab=o1n}
C {lab_pin.sym} 780 4200 0 0 {name=l326 lab=sad}
C {lab_pin.sym} 820 4230 0 1 {name=l327 lab=g2n}
C {lab_pin.sym} 820 4200 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 1220 4230 0 1 {name=l329 lab=g2n}
C {lab_pin.sym} 1180 4200 0 0 {name=l330 lab=sab}
C {lab_pin.sym} 1220 4170 0 1 {name=l331 lab=o1n}
C {lab_pin.sym} 1220 4200 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 1620 4170 0 1 {name=l333 lab=o1p}
C {lab_pin.sym} 1580 4200 0 0 {name=l334 lab=cad}
C {lab_pin.sym} 1620 4230 0 1 {name=l335 lab=g2n}
C {lab_pin.sym} 1620 4200 0 1 {name=l336 lab=vss}
C {lab_pin.sym} 2020 4230 0 1 {name=l337 lab=g2n}
C {lab_pin.sym} 1980 4200 0 0 {name=l338 lab=cab}
C {lab_pin.sym} 2020 4170 0 1 {name=l339 lab=o1p}
C {lab_pin.sym} 2020 4200 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 20 4470 0 1 {name=l341 lab=o1n}
C {lab_pin.sym} -20 4500 0 0 {name=l342 lab=cad}
C {lab_pin.sym} 20 4530 0 1 {name=l343 lab=g2p}
C {lab_pin.sym} 20 4500 0 1 {name=l344 lab=vss}
C {lab_pin.sym} 420 4530 0 1 {name=l345 lab=g2p}
C {lab_pin.sym} 380 4500 0 0 {name=l346 lab=cab}
C {lab_pin.sym} 420 4470 0 1 {name=l347 lab=o1n}
C {lab_pin.sym} 420 4500 0 1 {name=l348 lab=vdd}
