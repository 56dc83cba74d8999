v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -980 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -920 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -900 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 -880 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p7 lab=vss}
T {latch.sch    StrongARM latch with NAND SR latch} -600 -1100 0 0 0.2 0.2 {}
T {Clock buffer} -40 -710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -570 0 1 {name=l10 sig_type=std_logic lab=clki}
C {lab_pin.sym} 280 -600 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l13 sig_type=std_logic lab=clki}
C {lab_pin.sym} 280 -500 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -470 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives the tail and four reset gates} 360 -520 0 0 0.2 0.2 {}
T {Evaluation} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M6 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 sig_type=std_logic lab=di1}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 um2 a side, about 1 mV of offset referred to the preamp input} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M7 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l25 sig_type=std_logic lab=di2}
C {lab_pin.sym} 280 -200 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -170 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Regeneration} -40 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=M8 l=0.26u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l29 sig_type=std_logic lab=lo1}
C {lab_pin.sym} -20 -350 0 0 {name=l30 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 20 -320 0 1 {name=l31 sig_type=std_logic lab=di1}
C {lab_pin.sym} 20 -350 0 1 {name=l32 sig_type=std_logic lab=vss}
T {long enough that its mismatch stays below the input pair} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=M9 l=0.26u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l33 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 280 -350 0 0 {name=l34 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 320 -320 0 1 {name=l35 sig_type=std_logic lab=di2}
C {lab_pin.sym} 320 -350 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=M10 l=0.26u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -320 0 1 {name=l38 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 580 -350 0 0 {name=l39 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 620 -350 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -350 0 0 {name=M11 l=0.26u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -320 0 1 {name=l42 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 880 -350 0 0 {name=l43 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 920 -350 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Precharge} 560 -710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -570 0 1 {name=l46 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 580 -600 0 0 {name=l47 sig_type=std_logic lab=clki}
C {lab_pin.sym} 620 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -570 0 1 {name=l50 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 880 -600 0 0 {name=l51 sig_type=std_logic lab=clki}
C {lab_pin.sym} 920 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l54 sig_type=std_logic lab=di1}
C {lab_pin.sym} 580 -100 0 0 {name=l55 sig_type=std_logic lab=clki}
C {lab_pin.sym} 620 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l58 sig_type=std_logic lab=di2}
C {lab_pin.sym} 880 -100 0 0 {name=l59 sig_type=std_logic lab=clki}
C {lab_pin.sym} 920 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {Buffers} -40 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l62 sig_type=std_logic lab=ls1}
C {lab_pin.sym} -20 150 0 0 {name=l63 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 20 150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {keep the load on lo1 and lo2 equal whatever the SR latch holds, which otherwise adds a memory offset} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l65 sig_type=std_logic lab=ls1}
C {lab_pin.sym} -20 220 0 0 {name=l66 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 20 250 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 180 0 1 {name=l70 sig_type=std_logic lab=ls2}
C {lab_pin.sym} 280 150 0 0 {name=l71 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 320 150 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l73 sig_type=std_logic lab=ls2}
C {lab_pin.sym} 280 220 0 0 {name=l74 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 320 250 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 180 0 1 {name=l78 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 150 0 0 {name=l79 sig_type=std_logic lab=ls1}
C {lab_pin.sym} 620 150 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l81 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 220 0 0 {name=l82 sig_type=std_logic lab=ls1}
C {lab_pin.sym} 620 250 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 180 0 1 {name=l86 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 150 0 0 {name=l87 sig_type=std_logic lab=ls2}
C {lab_pin.sym} 920 150 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l89 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 220 0 0 {name=l90 sig_type=std_logic lab=ls2}
C {lab_pin.sym} 920 250 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l92 sig_type=std_logic lab=vss}
T {NAND SR latch} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l95 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 300 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {lo1 falls when inp > inn and sets outp} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 300 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 430 0 1 {name=l103 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l105 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 400 0 0 {name=l106 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=l110 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 300 0 0 {name=l111 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 300 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l114 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 300 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 300 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 400 0 0 {name=l118 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 430 0 1 {name=l119 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 400 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l121 sig_type=std_logic lab=x2}
C {lab_pin.sym} 880 400 0 0 {name=l122 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l124 sig_type=std_logic lab=vss}
