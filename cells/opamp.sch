v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp.sch    Two-stage Miller op-amp with CMFB} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -290 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -230 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {10 uA reference diode, four 2.5 uA units at weak-moderate inversion} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=4u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
T {32.5 uA tail, 30 uA for the pair plus the 2.5 uA level-shift return} 440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 uA into the PMOS reference diode} 840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reference diode, 1 uA/um at L = 1u} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA into the cascode bias diode} 1640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same density as the cascodes, so vc - Vgs tracks the pair drains} 2040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5u l=86u model=rppd body=vss spiceprefix=X b=0 m=1}
T {45 kOhm: 0.08 to 0.13 V of pair Vds, the rest of the 0.24 V stack at ss, 105 C goes to the cascode} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, weak inversion near gm/Id 22 at 15 uA} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M9 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode: the short-channel NMOS gives only gm/gds 20 to 30} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M11 l=1u w=1.25u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
T {load on the sense diode, 8.75 uA} 2040 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=1u w=1.25u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M13 l=1u w=1.25u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {load on the reference diode, 6.25 uA; it cancels most of the sense gain, which keeps the CM loop stable with 3.6 pF on each output, and the load tracks the sense tails} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M14 l=1u w=1.25u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M15 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {35 uA common source, wide for a low Vsg that leaves the cascode room at ss, 1.08 V} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M16 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M17 l=2u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
T {35 uA sink} 2040 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M18 l=2u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M40 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink cascode: without it the NMOS sink sets A2 near 22} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M41 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M42 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA into the sink cascode bias diode} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M43 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same density as the sink cascodes} 1640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R4 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
T {60 kOhm: 0.15 V of sink Vds} 2040 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the sink cascode gates} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1.0 pF Miller cap sets f_u = gm1 / (2 pi Cc)} 440 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R2 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kOhm nulling resistor, zero moved into the left half plane} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R3 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dual sense pairs compare each output with vcm, odd law cancels the DM swing} 2040 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M23 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {5 uA a sense pair} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M24 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M25 l=1u w=1.25u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {sense diode, 5 uA, at the finger width of the loads so that the 7:4 ratio holds} 2040 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M26 l=1u w=1.25u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {reference diode keeps both sense drains at one voltage} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverters, minimum size} 440 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks every NMOS mirror gate at vss} 2040 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the cascode gates} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks the PMOS gates at vdd} 440 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the output PMOS off} 1640 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the outputs at vss} 40 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M45 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode at the pair density holds M3 at the tail voltage, so DIBL in the cold no longer inflates the level-shift current taken from the pair} 840 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=R5 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kOhm drops each sense diode drain to the level of o1p and o1n, so the 7:4 and 5:4 loads see the Vsd of their diodes} 1240 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=R6 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=inp}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=an}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=inn}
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
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=cr}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l55 lab=o1n}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=cr}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=o1p}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 630 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=o1n}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2020 570 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 2020 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=sn}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 420 870 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=vb}
C {lab_pin.sym} 420 930 0 1 {name=l77 lab=sp}
C {lab_pin.sym} 420 900 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 820 870 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=vb}
C {lab_pin.sym} 820 930 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 820 900 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=vb}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 870 0 1 {name=l87 lab=vb}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=vb}
C {lab_pin.sym} 1620 930 0 1 {name=l89 lab=lb}
C {lab_pin.sym} 1620 900 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2000 870 0 1 {name=l91 lab=lb}
C {lab_pin.sym} 2000 930 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=vb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=pdx}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 400 1170 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 400 1230 0 1 {name=l98 lab=zp}
C {lab_pin.sym} 800 1170 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 800 1230 0 1 {name=l100 lab=zn}
C {lab_pin.sym} 1200 1170 0 1 {name=l101 lab=zp}
C {lab_pin.sym} 1200 1230 0 1 {name=l102 lab=o1p}
C {lab_pin.sym} 1600 1170 0 1 {name=l103 lab=zn}
C {lab_pin.sym} 1600 1230 0 1 {name=l104 lab=o1n}
C {lab_pin.sym} 2020 1170 0 1 {name=l105 lab=cm}
C {lab_pin.sym} 1980 1200 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 2020 1230 0 1 {name=l107 lab=ct1}
C {lab_pin.sym} 2020 1200 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 20 1470 0 1 {name=l109 lab=cr}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=vcm}
C {lab_pin.sym} 20 1530 0 1 {name=l111 lab=ct1}
C {lab_pin.sym} 20 1500 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 420 1470 0 1 {name=l113 lab=cm}
C {lab_pin.sym} 380 1500 0 0 {name=l114 lab=outn}
C {lab_pin.sym} 420 1530 0 1 {name=l115 lab=ct2}
C {lab_pin.sym} 420 1500 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 820 1470 0 1 {name=l117 lab=cr}
C {lab_pin.sym} 780 1500 0 0 {name=l118 lab=vcm}
C {lab_pin.sym} 820 1530 0 1 {name=l119 lab=ct2}
C {lab_pin.sym} 820 1500 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1220 1470 0 1 {name=l121 lab=ct1}
C {lab_pin.sym} 1180 1500 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 1220 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1620 1470 0 1 {name=l125 lab=ct2}
C {lab_pin.sym} 1580 1500 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 1620 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 2020 1530 0 1 {name=l129 lab=dcm}
C {lab_pin.sym} 1980 1500 0 0 {name=l130 lab=cm}
C {lab_pin.sym} 2020 1470 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2020 1500 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l133 lab=dcr}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=cr}
C {lab_pin.sym} 20 1770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l137 lab=pdb}
C {lab_pin.sym} 380 1800 0 0 {name=l138 lab=pd}
C {lab_pin.sym} 420 1770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 820 1770 0 1 {name=l141 lab=pdb}
C {lab_pin.sym} 780 1800 0 0 {name=l142 lab=pd}
C {lab_pin.sym} 820 1830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1220 1830 0 1 {name=l145 lab=pdx}
C {lab_pin.sym} 1180 1800 0 0 {name=l146 lab=pdb}
C {lab_pin.sym} 1220 1770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1620 1770 0 1 {name=l149 lab=pdx}
C {lab_pin.sym} 1580 1800 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 1620 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2020 1770 0 1 {name=l153 lab=ibias}
C {lab_pin.sym} 1980 1800 0 0 {name=l154 lab=pdx}
C {lab_pin.sym} 2020 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 20 2070 0 1 {name=l157 lab=vc}
C {lab_pin.sym} -20 2100 0 0 {name=l158 lab=pdx}
C {lab_pin.sym} 20 2130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 420 2130 0 1 {name=l161 lab=pb}
C {lab_pin.sym} 380 2100 0 0 {name=l162 lab=pdb}
C {lab_pin.sym} 420 2070 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 420 2100 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 820 2130 0 1 {name=l165 lab=cm}
C {lab_pin.sym} 780 2100 0 0 {name=l166 lab=pdb}
C {lab_pin.sym} 820 2070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 820 2100 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1220 2130 0 1 {name=l169 lab=cr}
C {lab_pin.sym} 1180 2100 0 0 {name=l170 lab=pdb}
C {lab_pin.sym} 1220 2070 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1620 2130 0 1 {name=l173 lab=o1p}
C {lab_pin.sym} 1580 2100 0 0 {name=l174 lab=pdb}
C {lab_pin.sym} 1620 2070 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1620 2100 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 2020 2130 0 1 {name=l177 lab=o1n}
C {lab_pin.sym} 1980 2100 0 0 {name=l178 lab=pdb}
C {lab_pin.sym} 2020 2070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 2100 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 20 2370 0 1 {name=l181 lab=outp}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=pdx}
C {lab_pin.sym} 20 2430 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 420 2370 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 380 2400 0 0 {name=l186 lab=pdx}
C {lab_pin.sym} 420 2430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 820 2370 0 1 {name=l189 lab=pb}
C {lab_pin.sym} 780 2400 0 0 {name=l190 lab=vcm}
C {lab_pin.sym} 820 2430 0 1 {name=l191 lab=pc}
C {lab_pin.sym} 820 2400 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1200 2370 0 1 {name=l193 lab=dcm}
C {lab_pin.sym} 1200 2430 0 1 {name=l194 lab=cm}
C {lab_pin.sym} 1600 2370 0 1 {name=l195 lab=dcr}
C {lab_pin.sym} 1600 2430 0 1 {name=l196 lab=cr}
