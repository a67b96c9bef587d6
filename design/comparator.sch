v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=LATCH_CLK}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=SAMPLE}
C {opin.sym} -400 -540 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 -520 0 0 {name=p5 lab=OUTN}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VALID}
C {opin.sym} -400 -480 0 0 {name=p7 lab=CT_OUT}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=VSSA}
T {Bias: 10 uA in at IB; every tail is a PMOS unit of 8u/0.4u at 10 uA} -40 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MB0 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDDA}
T {IB diode, unit 10 uA} 60 -610 0 0 0.2 0.2 {}
T {Preamplifier stage 1: PMOS input at CM 0.07 to 0.45 V, 150 uA, rppd loads} 560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP0 l=0.4u w=120u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 620 -630 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 620 -570 0 1 {name=l7 lab=PTAIL}
C {lab_pin.sym} 620 -600 0 1 {name=l8 lab=VDDA}
T {15x unit, 150 uA} 660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MP1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l9 lab=GINP}
C {lab_pin.sym} 620 -470 0 1 {name=l10 lab=PTAIL}
C {lab_pin.sym} 620 -410 0 1 {name=l11 lab=A1N}
C {lab_pin.sym} 620 -440 0 1 {name=l12 lab=PTAIL}
T {wide, weak inversion: VSG low for tail headroom at 1.08 V} 660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=MP2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -440 0 0 {name=l13 lab=GINN}
C {lab_pin.sym} 1020 -470 0 1 {name=l14 lab=PTAIL}
C {lab_pin.sym} 1020 -410 0 1 {name=l15 lab=A1P}
C {lab_pin.sym} 1020 -440 0 1 {name=l16 lab=PTAIL}
T {bulk to tail: no body effect on VSG} 1060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -280 0 0 {name=RP1 w=0.5e-6 l=8.05e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -310 0 1 {name=l17 lab=A1N}
C {lab_pin.sym} 620 -250 0 1 {name=l18 lab=VSSA}
T {4.27k: 0.32 V at 75 uA, pair still saturated at ff 85 C; gain about 4} 650 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -280 0 0 {name=RP2 w=0.5e-6 l=8.05e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -310 0 1 {name=l19 lab=A1P}
C {lab_pin.sym} 1020 -250 0 1 {name=l20 lab=VSSA}
T {4.27k: 0.32 V at 75 uA, pair still saturated at ff 85 C; gain about 4} 1050 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -280 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l21 lab=A1P}
C {lab_pin.sym} 800 -250 0 1 {name=l22 lab=VSSA}
T {wire} 830 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -280 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 -310 0 1 {name=l23 lab=A1N}
C {lab_pin.sym} 880 -250 0 1 {name=l24 lab=VSSA}
T {wire} 910 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l25 lab=VALID}
C {lab_pin.sym} 620 -150 0 1 {name=l26 lab=A1P}
C {lab_pin.sym} 620 -90 0 1 {name=l27 lab=A1N}
C {lab_pin.sym} 620 -120 0 1 {name=l28 lab=VSSA}
T {equaliser: shorts stage 1 from the decision (VALID) until the latch resets} 660 -130 0 0 0.2 0.2 {}
T {Preamplifier stage 2: wide band, 60 uA, rppd loads; feeds the latch and the CT stage} 1560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MQ0 l=0.4u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 1620 -630 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 1620 -570 0 1 {name=l31 lab=QTAIL}
C {lab_pin.sym} 1620 -600 0 1 {name=l32 lab=VDDA}
T {6x unit, 60 uA: tau 0.2 ns at 10k} 1660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -440 0 0 {name=MQ1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -440 0 0 {name=l33 lab=A1P}
C {lab_pin.sym} 1620 -470 0 1 {name=l34 lab=QTAIL}
C {lab_pin.sym} 1620 -410 0 1 {name=l35 lab=A2N}
C {lab_pin.sym} 1620 -440 0 1 {name=l36 lab=QTAIL}
T {short L: small load on stage 1} 1660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MQ2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -440 0 0 {name=l37 lab=A1N}
C {lab_pin.sym} 2020 -470 0 1 {name=l38 lab=QTAIL}
C {lab_pin.sym} 2020 -410 0 1 {name=l39 lab=A2P}
C {lab_pin.sym} 2020 -440 0 1 {name=l40 lab=QTAIL}
T {offset divided by stage 1 gain} 2060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 -280 0 0 {name=RQ1 w=0.5e-6 l=19.2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -310 0 1 {name=l41 lab=A2N}
C {lab_pin.sym} 1620 -250 0 1 {name=l42 lab=VSSA}
T {10k: 0.3 V at 30 uA, gain about 3.9} 1650 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -280 0 0 {name=RQ2 w=0.5e-6 l=19.2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -310 0 1 {name=l43 lab=A2P}
C {lab_pin.sym} 2020 -250 0 1 {name=l44 lab=VSSA}
T {10k: 0.3 V at 30 uA, gain about 3.9} 2050 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -280 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -310 0 1 {name=l45 lab=A2P}
C {lab_pin.sym} 1800 -250 0 1 {name=l46 lab=VSSA}
T {wire} 1830 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 -280 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 -310 0 1 {name=l47 lab=A2N}
C {lab_pin.sym} 1880 -250 0 1 {name=l48 lab=VSSA}
T {wire} 1910 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=l49 lab=VALID}
C {lab_pin.sym} 1620 -150 0 1 {name=l50 lab=A2P}
C {lab_pin.sym} 1620 -90 0 1 {name=l51 lab=A2N}
C {lab_pin.sym} 1620 -120 0 1 {name=l52 lab=VSSA}
T {equaliser: shorts stage 2 with stage 1} 1660 -130 0 0 0.2 0.2 {}
T {Latch: PMOS StrongARM on stage 2, reset low} 2560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=ML0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -600 0 0 {name=l53 lab=CLKB}
C {lab_pin.sym} 2820 -630 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 2820 -570 0 1 {name=l55 lab=LTAIL}
C {lab_pin.sym} 2820 -600 0 1 {name=l56 lab=VDDA}
T {clocked tail} 2860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -440 0 0 {name=ML1 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -440 0 0 {name=l57 lab=A2P}
C {lab_pin.sym} 2620 -470 0 1 {name=l58 lab=LTAIL}
C {lab_pin.sym} 2620 -410 0 1 {name=l59 lab=LX1}
C {lab_pin.sym} 2620 -440 0 1 {name=l60 lab=VDDA}
T {WL 0.9 um2: about 3.3 mV pair, divided by the preamp gain} 2660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -440 0 0 {name=ML2 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -440 0 0 {name=l61 lab=A2N}
C {lab_pin.sym} 3020 -470 0 1 {name=l62 lab=LTAIL}
C {lab_pin.sym} 3020 -410 0 1 {name=l63 lab=LX2}
C {lab_pin.sym} 3020 -440 0 1 {name=l64 lab=VDDA}
T {WL 0.9 um2: about 3.3 mV pair, divided by the preamp gain} 3060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -280 0 0 {name=ML3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -280 0 0 {name=l65 lab=LO2}
C {lab_pin.sym} 2620 -310 0 1 {name=l66 lab=LX1}
C {lab_pin.sym} 2620 -250 0 1 {name=l67 lab=LO1}
C {lab_pin.sym} 2620 -280 0 1 {name=l68 lab=VDDA}
T {regeneration at ss 1.08 V} 2660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -280 0 0 {name=ML4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -280 0 0 {name=l69 lab=LO1}
C {lab_pin.sym} 3020 -310 0 1 {name=l70 lab=LX2}
C {lab_pin.sym} 3020 -250 0 1 {name=l71 lab=LO2}
C {lab_pin.sym} 3020 -280 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -120 0 0 {name=ML5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -120 0 0 {name=l73 lab=LO2}
C {lab_pin.sym} 2620 -150 0 1 {name=l74 lab=LO1}
C {lab_pin.sym} 2620 -90 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 2620 -120 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -120 0 0 {name=ML6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -120 0 0 {name=l77 lab=LO1}
C {lab_pin.sym} 3020 -150 0 1 {name=l78 lab=LO2}
C {lab_pin.sym} 3020 -90 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 3020 -120 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 40 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 40 0 0 {name=l81 lab=CLKB}
C {lab_pin.sym} 2620 10 0 1 {name=l82 lab=LX1}
C {lab_pin.sym} 2620 70 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 2620 40 0 1 {name=l84 lab=VSSA}
T {reset} 2660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 40 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 40 0 0 {name=l85 lab=CLKB}
C {lab_pin.sym} 3020 10 0 1 {name=l86 lab=LX2}
C {lab_pin.sym} 3020 70 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 3020 40 0 1 {name=l88 lab=VSSA}
T {reset} 3060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=ML9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l89 lab=CLKB}
C {lab_pin.sym} 2620 170 0 1 {name=l90 lab=LO1}
C {lab_pin.sym} 2620 230 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2620 200 0 1 {name=l92 lab=VSSA}
T {reset} 2660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l93 lab=CLKB}
C {lab_pin.sym} 3020 170 0 1 {name=l94 lab=LO2}
C {lab_pin.sym} 3020 230 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 3020 200 0 1 {name=l96 lab=VSSA}
T {reset} 3060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -120 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 -150 0 1 {name=l97 lab=LO1}
C {lab_pin.sym} 2800 -90 0 1 {name=l98 lab=VSSA}
T {wire} 2830 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 -120 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 -150 0 1 {name=l99 lab=LO2}
C {lab_pin.sym} 2880 -90 0 1 {name=l100 lab=VSSA}
T {wire} 2910 -130 0 0 0.2 0.2 {}
T {Clock and latch outputs} 3560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MK1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -600 0 0 {name=l101 lab=LATCH_CLK}
C {lab_pin.sym} 3620 -630 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 3620 -570 0 1 {name=l103 lab=CLKB}
C {lab_pin.sym} 3620 -600 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -480 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -480 0 0 {name=l105 lab=LATCH_CLK}
C {lab_pin.sym} 3620 -510 0 1 {name=l106 lab=CLKB}
C {lab_pin.sym} 3620 -450 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 3620 -480 0 1 {name=l108 lab=VSSA}
T {CLKB low while LATCH_CLK is high} 3660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -320 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -320 0 0 {name=l109 lab=LO1}
C {lab_pin.sym} 3620 -350 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 3620 -290 0 1 {name=l111 lab=LO1B}
C {lab_pin.sym} 3620 -320 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -200 0 0 {name=l113 lab=LO1}
C {lab_pin.sym} 3620 -230 0 1 {name=l114 lab=LO1B}
C {lab_pin.sym} 3620 -170 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 3620 -200 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -320 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -320 0 0 {name=l117 lab=LO2}
C {lab_pin.sym} 4020 -350 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 4020 -290 0 1 {name=l119 lab=LO2B}
C {lab_pin.sym} 4020 -320 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -200 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -200 0 0 {name=l121 lab=LO2}
C {lab_pin.sym} 4020 -230 0 1 {name=l122 lab=LO2B}
C {lab_pin.sym} 4020 -170 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 4020 -200 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -60 0 0 {name=l125 lab=LO1B}
C {lab_pin.sym} 3620 -90 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 3620 -30 0 1 {name=l127 lab=OUTN}
C {lab_pin.sym} 3620 -60 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 60 0 0 {name=MO6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 60 0 0 {name=l129 lab=LO1B}
C {lab_pin.sym} 3620 30 0 1 {name=l130 lab=OUTN}
C {lab_pin.sym} 3620 90 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 3620 60 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -60 0 0 {name=MO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -60 0 0 {name=l133 lab=LO2B}
C {lab_pin.sym} 4020 -90 0 1 {name=l134 lab=VDDA}
C {lab_pin.sym} 4020 -30 0 1 {name=l135 lab=OUTP}
C {lab_pin.sym} 4020 -60 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 60 0 0 {name=MO8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 60 0 0 {name=l137 lab=LO2B}
C {lab_pin.sym} 4020 30 0 1 {name=l138 lab=OUTP}
C {lab_pin.sym} 4020 90 0 1 {name=l139 lab=VSSA}
C {lab_pin.sym} 4020 60 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 180 0 0 {name=MO9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 180 0 0 {name=l141 lab=LO1B}
C {lab_pin.sym} 3620 150 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 3620 210 0 1 {name=l143 lab=VALID}
C {lab_pin.sym} 3620 180 0 1 {name=l144 lab=VDDA}
T {VALID = OUTP or OUTN} 3660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 180 0 0 {name=MO10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 180 0 0 {name=l145 lab=LO2B}
C {lab_pin.sym} 4020 150 0 1 {name=l146 lab=VDDA}
C {lab_pin.sym} 4020 210 0 1 {name=l147 lab=VALID}
C {lab_pin.sym} 4020 180 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MO11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 300 0 0 {name=l149 lab=LO1B}
C {lab_pin.sym} 3620 270 0 1 {name=l150 lab=VALID}
C {lab_pin.sym} 3620 330 0 1 {name=l151 lab=VNAND}
C {lab_pin.sym} 3620 300 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 420 0 0 {name=MO12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 420 0 0 {name=l153 lab=LO2B}
C {lab_pin.sym} 3620 390 0 1 {name=l154 lab=VNAND}
C {lab_pin.sym} 3620 450 0 1 {name=l155 lab=VSSA}
C {lab_pin.sym} 3620 420 0 1 {name=l156 lab=VSSA}
T {CT path: one mirror-load stage on stage 2, a replica slicer and an inverter} 4560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MC3 l=0.4u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -600 0 0 {name=l157 lab=IB}
C {lab_pin.sym} 4820 -630 0 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 4820 -570 0 1 {name=l159 lab=CTAIL}
C {lab_pin.sym} 4820 -600 0 1 {name=l160 lab=VDDA}
T {3x unit, 30 uA} 4860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -440 0 0 {name=MC4 l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -440 0 0 {name=l161 lab=A2N}
C {lab_pin.sym} 4620 -470 0 1 {name=l162 lab=CTAIL}
C {lab_pin.sym} 4620 -410 0 1 {name=l163 lab=C2D}
C {lab_pin.sym} 4620 -440 0 1 {name=l164 lab=CTAIL}
T {WL 0.72 um2: about 3.7 mV pair, small load on stage 2} 4660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -440 0 0 {name=MC5 l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -440 0 0 {name=l165 lab=A2P}
C {lab_pin.sym} 5020 -470 0 1 {name=l166 lab=CTAIL}
C {lab_pin.sym} 5020 -410 0 1 {name=l167 lab=C2O}
C {lab_pin.sym} 5020 -440 0 1 {name=l168 lab=CTAIL}
T {WL 0.72 um2: about 3.7 mV pair, small load on stage 2} 5060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -280 0 0 {name=MC6 l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -280 0 0 {name=l169 lab=C2D}
C {lab_pin.sym} 4620 -310 0 1 {name=l170 lab=C2D}
C {lab_pin.sym} 4620 -250 0 1 {name=l171 lab=VSSA}
C {lab_pin.sym} 4620 -280 0 1 {name=l172 lab=VSSA}
T {mirror, 15 uA, short L for a fast C2D pole} 4660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -280 0 0 {name=MC7 l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 -280 0 0 {name=l173 lab=C2D}
C {lab_pin.sym} 5020 -310 0 1 {name=l174 lab=C2O}
C {lab_pin.sym} 5020 -250 0 1 {name=l175 lab=VSSA}
C {lab_pin.sym} 5020 -280 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -120 0 0 {name=MC8 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -120 0 0 {name=l177 lab=IB}
C {lab_pin.sym} 4620 -150 0 1 {name=l178 lab=VDDA}
C {lab_pin.sym} 4620 -90 0 1 {name=l179 lab=C2OB}
C {lab_pin.sym} 4620 -120 0 1 {name=l180 lab=VDDA}
T {1x unit, 10 uA: two thirds of the mirror's current} 4660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MC9 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 0 0 0 {name=l181 lab=C2O}
C {lab_pin.sym} 4620 -30 0 1 {name=l182 lab=C2OB}
C {lab_pin.sym} 4620 30 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 4620 0 0 1 {name=l184 lab=VSSA}
T {two thirds of MC7 at two thirds of its current: trips at the C2D level} 4660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -120 0 0 {name=MC10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -120 0 0 {name=l185 lab=C2OB}
C {lab_pin.sym} 5020 -150 0 1 {name=l186 lab=VDDA}
C {lab_pin.sym} 5020 -90 0 1 {name=l187 lab=CT_OUT}
C {lab_pin.sym} 5020 -120 0 1 {name=l188 lab=VDDA}
T {1.5 um: a faster CT_OUT edge pays back the input switches' RC in the CT delay} 5060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MC11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 0 0 0 {name=l189 lab=C2OB}
C {lab_pin.sym} 5020 -30 0 1 {name=l190 lab=CT_OUT}
C {lab_pin.sym} 5020 30 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 5020 0 0 1 {name=l192 lab=VSSA}
T {Input switches: the pair's gates leave the top plates while SAMPLE is high} 5560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 -600 0 0 {name=l201 lab=SAMPLE}
C {lab_pin.sym} 5620 -630 0 1 {name=l202 lab=VDDA}
C {lab_pin.sym} 5620 -570 0 1 {name=l203 lab=SB}
C {lab_pin.sym} 5620 -600 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -480 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -480 0 0 {name=l205 lab=SAMPLE}
C {lab_pin.sym} 5620 -510 0 1 {name=l206 lab=SB}
C {lab_pin.sym} 5620 -450 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 5620 -480 0 1 {name=l208 lab=VSSA}
T {SB: conversion} 5660 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -600 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 -600 0 0 {name=l209 lab=SB}
C {lab_pin.sym} 5820 -630 0 1 {name=l210 lab=VDDA}
C {lab_pin.sym} 5820 -570 0 1 {name=l211 lab=SD}
C {lab_pin.sym} 5820 -600 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -480 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 -480 0 0 {name=l213 lab=SB}
C {lab_pin.sym} 5820 -510 0 1 {name=l214 lab=SD}
C {lab_pin.sym} 5820 -450 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 5820 -480 0 1 {name=l216 lab=VSSA}
T {SD: SAMPLE one gate later, opens the hold switches first} 5860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -600 0 0 {name=MI5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 -600 0 0 {name=l217 lab=SD}
C {lab_pin.sym} 6020 -630 0 1 {name=l218 lab=VDDA}
C {lab_pin.sym} 6020 -570 0 1 {name=l219 lab=CON}
C {lab_pin.sym} 6020 -600 0 1 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -480 0 0 {name=MI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 -480 0 0 {name=l221 lab=SD}
C {lab_pin.sym} 6020 -510 0 1 {name=l222 lab=CON}
C {lab_pin.sym} 6020 -450 0 1 {name=l223 lab=VSSA}
C {lab_pin.sym} 6020 -480 0 1 {name=l224 lab=VSSA}
T {CON: closes the input switches after the samplers and the hold switches are open} 6060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -280 0 0 {name=MS1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -280 0 0 {name=l225 lab=CON}
C {lab_pin.sym} 5620 -310 0 1 {name=l226 lab=INP}
C {lab_pin.sym} 5620 -250 0 1 {name=l227 lab=GINP}
C {lab_pin.sym} 5620 -280 0 1 {name=l228 lab=VSSA}
T {wide: its RC with the pair's gate adds little to the CT delay; its channel charge is set by the end state alone} 5660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -280 0 0 {name=MS2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 -280 0 0 {name=l229 lab=CON}
C {lab_pin.sym} 6020 -310 0 1 {name=l230 lab=INN}
C {lab_pin.sym} 6020 -250 0 1 {name=l231 lab=GINN}
C {lab_pin.sym} 6020 -280 0 1 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -120 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 -120 0 0 {name=l233 lab=SD}
C {lab_pin.sym} 5620 -150 0 1 {name=l234 lab=GINP}
C {lab_pin.sym} 5620 -90 0 1 {name=l235 lab=A1N}
C {lab_pin.sym} 5620 -120 0 1 {name=l236 lab=VSSA}
T {gate to its own drain: the pair rests balanced near the sampling CM, and no input charge is sampled on it} 5660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -120 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 -120 0 0 {name=l237 lab=SD}
C {lab_pin.sym} 6020 -150 0 1 {name=l238 lab=GINN}
C {lab_pin.sym} 6020 -90 0 1 {name=l239 lab=A1P}
C {lab_pin.sym} 6020 -120 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 6300 -280 0 0 {name=CFS1 model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 -310 0 1 {name=l301 lab=INP}
C {lab_pin.sym} 6300 -250 0 1 {name=l302 lab=VSSA}
T {about 42 fF, linear: keeps the sampled top-plate capacitance that full scale at VREF 0.789 V was set with} 6360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6300 -120 0 0 {name=CFS2 model=cap_cmim w=5.25e-6 l=5.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 -150 0 1 {name=l303 lab=INN}
C {lab_pin.sym} 6300 -90 0 1 {name=l304 lab=VSSA}
