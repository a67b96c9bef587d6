v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=LATCH_CLK}
C {opin.sym} -400 -540 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 -520 0 0 {name=p5 lab=OUTN}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VALID}
C {opin.sym} -400 -480 0 0 {name=p7 lab=CT_OUT}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=VSSA}
T {Bias: 10 uA in at IB} -40 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MB0 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDDA}
T {IB diode, unit 10 uA} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MB1 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 20 -470 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 20 -410 0 1 {name=l7 lab=NBIAS}
C {lab_pin.sym} 20 -440 0 1 {name=l8 lab=VDDA}
T {1x unit} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 20 -310 0 1 {name=l10 lab=NBIAS}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=VSSA}
T {NMOS bias diode} 60 -290 0 0 0.2 0.2 {}
T {Preamplifier: gain 4 to 5, 150 uA} 560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP0 l=0.4u w=120u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 620 -630 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=PTAIL}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=VDDA}
T {15x unit, 150 uA} 660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MP1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 620 -470 0 1 {name=l18 lab=PTAIL}
C {lab_pin.sym} 620 -410 0 1 {name=l19 lab=PX1}
C {lab_pin.sym} 620 -440 0 1 {name=l20 lab=PTAIL}
T {weak inversion for VSG} 660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=MP2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -440 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 1020 -470 0 1 {name=l22 lab=PTAIL}
C {lab_pin.sym} 1020 -410 0 1 {name=l23 lab=PX2}
C {lab_pin.sym} 1020 -440 0 1 {name=l24 lab=PTAIL}
T {bulk to tail: CM 0.45 headroom} 1060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=MP3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 0 {name=l25 lab=VSSA}
C {lab_pin.sym} 620 -310 0 1 {name=l26 lab=PX1}
C {lab_pin.sym} 620 -250 0 1 {name=l27 lab=PAN}
C {lab_pin.sym} 620 -280 0 1 {name=l28 lab=PX1}
T {cascode, gate at ground} 660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=MP4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -280 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 1020 -310 0 1 {name=l30 lab=PX2}
C {lab_pin.sym} 1020 -250 0 1 {name=l31 lab=PAP}
C {lab_pin.sym} 1020 -280 0 1 {name=l32 lab=PX2}
T {cascode, gate at ground} 1060 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -120 0 0 {name=RP1 w=0.5e-6 l=8.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -150 0 1 {name=l33 lab=PAN}
C {lab_pin.sym} 620 -90 0 1 {name=l34 lab=VSSA}
T {4.5k} 650 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -120 0 0 {name=RP2 w=0.5e-6 l=8.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -150 0 1 {name=l35 lab=PAP}
C {lab_pin.sym} 1020 -90 0 1 {name=l36 lab=VSSA}
T {4.5k} 1050 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MP5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 620 10 0 1 {name=l38 lab=PAN}
C {lab_pin.sym} 620 70 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 620 40 0 1 {name=l40 lab=VSSA}
T {20 uA bleed} 660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MP6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 1020 10 0 1 {name=l42 lab=PAP}
C {lab_pin.sym} 1020 70 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 1020 40 0 1 {name=l44 lab=VSSA}
T {20 uA bleed} 1060 30 0 0 0.2 0.2 {}
T {Bleed sinks keep the loads near 0.26 V, so the
cascodes stay saturated at ff 85 C with gain 4} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -120 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=l45 lab=PAP}
C {lab_pin.sym} 800 -90 0 1 {name=l46 lab=VSSA}
T {wire} 830 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 -150 0 1 {name=l47 lab=PAN}
C {lab_pin.sym} 880 -90 0 1 {name=l48 lab=VSSA}
T {wire} 910 -130 0 0 0.2 0.2 {}
T {Latch: PMOS StrongARM, reset low} 1560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=ML0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l49 lab=CLKB}
C {lab_pin.sym} 1820 -630 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1820 -570 0 1 {name=l51 lab=LTAIL}
C {lab_pin.sym} 1820 -600 0 1 {name=l52 lab=VDDA}
T {clocked tail} 1860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=ML1 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -440 0 0 {name=l53 lab=PAP}
C {lab_pin.sym} 1620 -470 0 1 {name=l54 lab=LTAIL}
C {lab_pin.sym} 1620 -410 0 1 {name=l55 lab=LX1}
C {lab_pin.sym} 1620 -440 0 1 {name=l56 lab=VDDA}
T {WL 2.4 um2: 2 mV pair} 1660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=ML2 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -440 0 0 {name=l57 lab=PAN}
C {lab_pin.sym} 2020 -470 0 1 {name=l58 lab=LTAIL}
C {lab_pin.sym} 2020 -410 0 1 {name=l59 lab=LX2}
C {lab_pin.sym} 2020 -440 0 1 {name=l60 lab=VDDA}
T {WL 2.4 um2: 2 mV pair} 2060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=ML3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -280 0 0 {name=l61 lab=LO2}
C {lab_pin.sym} 1620 -310 0 1 {name=l62 lab=LX1}
C {lab_pin.sym} 1620 -250 0 1 {name=l63 lab=LO1}
C {lab_pin.sym} 1620 -280 0 1 {name=l64 lab=VDDA}
T {regeneration at ss 1.08 V} 1660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -280 0 0 {name=ML4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -280 0 0 {name=l65 lab=LO1}
C {lab_pin.sym} 2020 -310 0 1 {name=l66 lab=LX2}
C {lab_pin.sym} 2020 -250 0 1 {name=l67 lab=LO2}
C {lab_pin.sym} 2020 -280 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=ML5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=l69 lab=LO2}
C {lab_pin.sym} 1620 -150 0 1 {name=l70 lab=LO1}
C {lab_pin.sym} 1620 -90 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1620 -120 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=ML6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -120 0 0 {name=l73 lab=LO1}
C {lab_pin.sym} 2020 -150 0 1 {name=l74 lab=LO2}
C {lab_pin.sym} 2020 -90 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 2020 -120 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 40 0 0 {name=l77 lab=CLKB}
C {lab_pin.sym} 1620 10 0 1 {name=l78 lab=LX1}
C {lab_pin.sym} 1620 70 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1620 40 0 1 {name=l80 lab=VSSA}
T {reset} 1660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 40 0 0 {name=l81 lab=CLKB}
C {lab_pin.sym} 2020 10 0 1 {name=l82 lab=LX2}
C {lab_pin.sym} 2020 70 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 2020 40 0 1 {name=l84 lab=VSSA}
T {reset} 2060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l85 lab=CLKB}
C {lab_pin.sym} 1620 170 0 1 {name=l86 lab=LO1}
C {lab_pin.sym} 1620 230 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1620 200 0 1 {name=l88 lab=VSSA}
T {reset} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l89 lab=CLKB}
C {lab_pin.sym} 2020 170 0 1 {name=l90 lab=LO2}
C {lab_pin.sym} 2020 230 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2020 200 0 1 {name=l92 lab=VSSA}
T {reset} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -120 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -150 0 1 {name=l93 lab=LO1}
C {lab_pin.sym} 1800 -90 0 1 {name=l94 lab=VSSA}
T {wire} 1830 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 -120 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -150 0 1 {name=l95 lab=LO2}
C {lab_pin.sym} 1880 -90 0 1 {name=l96 lab=VSSA}
T {wire} 1910 -130 0 0 0.2 0.2 {}
T {Clock and latch outputs} 2560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MK1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -600 0 0 {name=l97 lab=LATCH_CLK}
C {lab_pin.sym} 2620 -630 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 2620 -570 0 1 {name=l99 lab=CLKB}
C {lab_pin.sym} 2620 -600 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -480 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -480 0 0 {name=l101 lab=LATCH_CLK}
C {lab_pin.sym} 2620 -510 0 1 {name=l102 lab=CLKB}
C {lab_pin.sym} 2620 -450 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 2620 -480 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -340 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -340 0 0 {name=l105 lab=LO1}
C {lab_pin.sym} 2620 -370 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 2620 -310 0 1 {name=l107 lab=LO1B}
C {lab_pin.sym} 2620 -340 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -220 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -220 0 0 {name=l109 lab=LO1}
C {lab_pin.sym} 2620 -250 0 1 {name=l110 lab=LO1B}
C {lab_pin.sym} 2620 -190 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 2620 -220 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -340 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -340 0 0 {name=l113 lab=LO2}
C {lab_pin.sym} 3020 -370 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 3020 -310 0 1 {name=l115 lab=LO2B}
C {lab_pin.sym} 3020 -340 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -220 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -220 0 0 {name=l117 lab=LO2}
C {lab_pin.sym} 3020 -250 0 1 {name=l118 lab=LO2B}
C {lab_pin.sym} 3020 -190 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 3020 -220 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -80 0 0 {name=MO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -80 0 0 {name=l121 lab=LO1B}
C {lab_pin.sym} 2620 -110 0 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 2620 -50 0 1 {name=l123 lab=OUTN}
C {lab_pin.sym} 2620 -80 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 40 0 0 {name=MO6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 40 0 0 {name=l125 lab=LO1B}
C {lab_pin.sym} 2620 10 0 1 {name=l126 lab=OUTN}
C {lab_pin.sym} 2620 70 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 2620 40 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -80 0 0 {name=MO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -80 0 0 {name=l129 lab=LO2B}
C {lab_pin.sym} 3020 -110 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 3020 -50 0 1 {name=l131 lab=OUTP}
C {lab_pin.sym} 3020 -80 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 40 0 0 {name=MO8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 40 0 0 {name=l133 lab=LO2B}
C {lab_pin.sym} 3020 10 0 1 {name=l134 lab=OUTP}
C {lab_pin.sym} 3020 70 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 3020 40 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 180 0 0 {name=MO9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 180 0 0 {name=l137 lab=LO1B}
C {lab_pin.sym} 2620 150 0 1 {name=l138 lab=VDDA}
C {lab_pin.sym} 2620 210 0 1 {name=l139 lab=VALID}
C {lab_pin.sym} 2620 180 0 1 {name=l140 lab=VDDA}
T {VALID = OUTP or OUTN} 2660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 180 0 0 {name=MO10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 180 0 0 {name=l141 lab=LO2B}
C {lab_pin.sym} 3020 150 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 3020 210 0 1 {name=l143 lab=VALID}
C {lab_pin.sym} 3020 180 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MO11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 300 0 0 {name=l145 lab=LO1B}
C {lab_pin.sym} 2620 270 0 1 {name=l146 lab=VALID}
C {lab_pin.sym} 2620 330 0 1 {name=l147 lab=VNAND}
C {lab_pin.sym} 2620 300 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 420 0 0 {name=MO12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 420 0 0 {name=l149 lab=LO2B}
C {lab_pin.sym} 2620 390 0 1 {name=l150 lab=VNAND}
C {lab_pin.sym} 2620 450 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 2620 420 0 1 {name=l152 lab=VSSA}
T {CT path: two gain stages and a replica slicer} 3560 -760 0 0 0.3 0.3 {}
T {MC9 is half of MC6 on half its current, so the slicer trips at
the C2D level. A plain inverter trips about 150 mV higher,
which is 0.85 mV at the input.} 4600 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -600 0 0 {name=MC0 l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -600 0 0 {name=l153 lab=IB}
C {lab_pin.sym} 3820 -630 0 1 {name=l154 lab=VDDA}
C {lab_pin.sym} 3820 -570 0 1 {name=l155 lab=CTAIL1}
C {lab_pin.sym} 3820 -600 0 1 {name=l156 lab=VDDA}
T {2x unit, 20 uA} 3860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -440 0 0 {name=MC1 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -440 0 0 {name=l157 lab=PAP}
C {lab_pin.sym} 3620 -470 0 1 {name=l158 lab=CTAIL1}
C {lab_pin.sym} 3620 -410 0 1 {name=l159 lab=C1A}
C {lab_pin.sym} 3620 -440 0 1 {name=l160 lab=CTAIL1}
T {WL 2.4 um2: 2 mV pair} 3660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -440 0 0 {name=MC2 l=0.4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -440 0 0 {name=l161 lab=PAN}
C {lab_pin.sym} 4020 -470 0 1 {name=l162 lab=CTAIL1}
C {lab_pin.sym} 4020 -410 0 1 {name=l163 lab=C1B}
C {lab_pin.sym} 4020 -440 0 1 {name=l164 lab=CTAIL1}
T {WL 2.4 um2: 2 mV pair} 4060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3620 -280 0 0 {name=RC1 w=0.5e-6 l=48.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 -310 0 1 {name=l165 lab=C1A}
C {lab_pin.sym} 3620 -250 0 1 {name=l166 lab=VSSA}
T {25k, 0.25 V at 10 uA} 3650 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 -280 0 0 {name=RC2 w=0.5e-6 l=48.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 -310 0 1 {name=l167 lab=C1B}
C {lab_pin.sym} 4020 -250 0 1 {name=l168 lab=VSSA}
T {25k} 4050 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MC3 l=0.4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -600 0 0 {name=l169 lab=IB}
C {lab_pin.sym} 4820 -630 0 1 {name=l170 lab=VDDA}
C {lab_pin.sym} 4820 -570 0 1 {name=l171 lab=CTAIL2}
C {lab_pin.sym} 4820 -600 0 1 {name=l172 lab=VDDA}
T {2x unit, 20 uA} 4860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -440 0 0 {name=MC4 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -440 0 0 {name=l173 lab=C1A}
C {lab_pin.sym} 4620 -470 0 1 {name=l174 lab=CTAIL2}
C {lab_pin.sym} 4620 -410 0 1 {name=l175 lab=C2D}
C {lab_pin.sym} 4620 -440 0 1 {name=l176 lab=CTAIL2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -440 0 0 {name=MC5 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -440 0 0 {name=l177 lab=C1B}
C {lab_pin.sym} 5020 -470 0 1 {name=l178 lab=CTAIL2}
C {lab_pin.sym} 5020 -410 0 1 {name=l179 lab=C2O}
C {lab_pin.sym} 5020 -440 0 1 {name=l180 lab=CTAIL2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -280 0 0 {name=MC6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -280 0 0 {name=l181 lab=C2D}
C {lab_pin.sym} 4620 -310 0 1 {name=l182 lab=C2D}
C {lab_pin.sym} 4620 -250 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 4620 -280 0 1 {name=l184 lab=VSSA}
T {long L for mirror offset} 4660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -280 0 0 {name=MC7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 -280 0 0 {name=l185 lab=C2D}
C {lab_pin.sym} 5020 -310 0 1 {name=l186 lab=C2O}
C {lab_pin.sym} 5020 -250 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 5020 -280 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -120 0 0 {name=MC8 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -120 0 0 {name=l189 lab=IB}
C {lab_pin.sym} 4620 -150 0 1 {name=l190 lab=VDDA}
C {lab_pin.sym} 4620 -90 0 1 {name=l191 lab=C2OB}
C {lab_pin.sym} 4620 -120 0 1 {name=l192 lab=VDDA}
T {0.5x unit, 5 uA} 4660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MC9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 0 0 0 {name=l193 lab=C2O}
C {lab_pin.sym} 4620 -30 0 1 {name=l194 lab=C2OB}
C {lab_pin.sym} 4620 30 0 1 {name=l195 lab=VSSA}
C {lab_pin.sym} 4620 0 0 1 {name=l196 lab=VSSA}
T {half of MC6: trips at C2D} 4660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -120 0 0 {name=MC10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -120 0 0 {name=l197 lab=C2OB}
C {lab_pin.sym} 5020 -150 0 1 {name=l198 lab=VDDA}
C {lab_pin.sym} 5020 -90 0 1 {name=l199 lab=CT_OUT}
C {lab_pin.sym} 5020 -120 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MC11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 0 0 0 {name=l201 lab=C2OB}
C {lab_pin.sym} 5020 -30 0 1 {name=l202 lab=CT_OUT}
C {lab_pin.sym} 5020 30 0 1 {name=l203 lab=VSSA}
C {lab_pin.sym} 5020 0 0 1 {name=l204 lab=VSSA}
