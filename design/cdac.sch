v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C-DAC, one side} -900 -800 0 0 0.3 0.3 {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=TOP}
C {ipin.sym} -900 -675 0 0 {name=p2 lab=D[3:0]}
C {ipin.sym} -900 -650 0 0 {name=p3 lab=FLIP}
C {iopin.sym} -900 -625 0 0 {name=p4 lab=RAMP}
C {iopin.sym} -900 -600 0 0 {name=p5 lab=VREF}
C {iopin.sym} -900 -575 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -900 -550 0 0 {name=p7 lab=VSSA}
T {8C, D[3]} -700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -500 0 0 {name=C1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -530 0 1 {name=l8 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -560 -470 0 1 {name=l9 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -490 -500 0 0 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -490 -530 0 1 {name=l10 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -490 -470 0 1 {name=l11 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -420 -500 0 0 {name=C3 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 -530 0 1 {name=l12 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -420 -470 0 1 {name=l13 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -350 -500 0 0 {name=C4 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -350 -530 0 1 {name=l14 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -350 -470 0 1 {name=l15 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -280 -500 0 0 {name=C5 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l16 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -280 -470 0 1 {name=l17 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -210 -500 0 0 {name=C6 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -210 -530 0 1 {name=l18 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -210 -470 0 1 {name=l19 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -140 -500 0 0 {name=C7 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 -530 0 1 {name=l20 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -140 -470 0 1 {name=l21 sig_type=std_logic lab=B3}
C {sg13g2_pr/cap_cmim.sym} -70 -500 0 0 {name=C8 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -70 -530 0 1 {name=l22 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -70 -470 0 1 {name=l23 sig_type=std_logic lab=B3}
T {4C, D[2]} -700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -390 0 0 {name=C9 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -420 0 1 {name=l24 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -560 -360 0 1 {name=l25 sig_type=std_logic lab=B2}
C {sg13g2_pr/cap_cmim.sym} -490 -390 0 0 {name=C10 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -490 -420 0 1 {name=l26 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -490 -360 0 1 {name=l27 sig_type=std_logic lab=B2}
C {sg13g2_pr/cap_cmim.sym} -420 -390 0 0 {name=C11 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 -420 0 1 {name=l28 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -420 -360 0 1 {name=l29 sig_type=std_logic lab=B2}
C {sg13g2_pr/cap_cmim.sym} -350 -390 0 0 {name=C12 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -350 -420 0 1 {name=l30 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -350 -360 0 1 {name=l31 sig_type=std_logic lab=B2}
T {2C, D[1]} -700 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -280 0 0 {name=C13 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -310 0 1 {name=l32 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -560 -250 0 1 {name=l33 sig_type=std_logic lab=B1}
C {sg13g2_pr/cap_cmim.sym} -490 -280 0 0 {name=C14 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -490 -310 0 1 {name=l34 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -490 -250 0 1 {name=l35 sig_type=std_logic lab=B1}
T {1C, D[0]} -700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -170 0 0 {name=C15 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -200 0 1 {name=l36 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -560 -140 0 1 {name=l37 sig_type=std_logic lab=B0}
T {1C flip} -700 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -60 0 0 {name=C16 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -90 0 1 {name=l38 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -560 -30 0 1 {name=l39 sig_type=std_logic lab=BF}
T {8C ramp injection} -700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 50 0 0 {name=C17 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 20 0 1 {name=l40 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -560 80 0 1 {name=l41 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -490 50 0 0 {name=C18 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -490 20 0 1 {name=l42 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -490 80 0 1 {name=l43 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -420 50 0 0 {name=C19 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 20 0 1 {name=l44 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -420 80 0 1 {name=l45 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -350 50 0 0 {name=C20 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -350 20 0 1 {name=l46 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -350 80 0 1 {name=l47 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -280 50 0 0 {name=C21 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l48 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -280 80 0 1 {name=l49 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -210 50 0 0 {name=C22 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -210 20 0 1 {name=l50 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -210 80 0 1 {name=l51 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -140 50 0 0 {name=C23 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 20 0 1 {name=l52 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -140 80 0 1 {name=l53 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} -70 50 0 0 {name=C24 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -70 20 0 1 {name=l54 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -70 80 0 1 {name=l55 sig_type=std_logic lab=RAMP}
T {each unit is its own instance, so each draws its own mismatch} -700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -500 0 0 {name=CP1 model=cparasitic C=37f spiceprefix=X}
C {lab_pin.sym} 200 -530 0 1 {name=l56 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 200 -470 0 1 {name=l57 sig_type=std_logic lab=VSSA}
T {top plate wiring and comparator input, 0.5C} 220 -550 0 0 0.2 0.2 {}
T {driver of B3 (8C)} -800 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 250 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 280 0 1 {name=l58 sig_type=std_logic lab=GA3}
C {lab_pin.sym} -680 220 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 250 0 0 {name=l60 sig_type=std_logic lab=D[3]}
C {lab_pin.sym} -680 250 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 350 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 320 0 1 {name=l62 sig_type=std_logic lab=GA3}
C {lab_pin.sym} -680 380 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -720 350 0 0 {name=l64 sig_type=std_logic lab=D[3]}
C {lab_pin.sym} -680 350 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 250 0 0 {name=MPB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 280 0 1 {name=l66 sig_type=std_logic lab=GB3}
C {lab_pin.sym} -480 220 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 250 0 0 {name=l68 sig_type=std_logic lab=GA3}
C {lab_pin.sym} -480 250 0 1 {name=l69 sig_type=std_logic lab=VDDA}
T {sized for the driver's gate load} -440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 350 0 0 {name=MNB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 320 0 1 {name=l70 sig_type=std_logic lab=GB3}
C {lab_pin.sym} -480 380 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -520 350 0 0 {name=l72 sig_type=std_logic lab=GA3}
C {lab_pin.sym} -480 350 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 250 0 0 {name=MPR3 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 280 0 1 {name=l74 sig_type=std_logic lab=B3}
C {lab_pin.sym} -230 220 0 1 {name=l75 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -270 250 0 0 {name=l76 sig_type=std_logic lab=GB3}
C {lab_pin.sym} -230 250 0 1 {name=l77 sig_type=std_logic lab=VREF}
T {3 um a unit, bulk at VREF} -190 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 350 0 0 {name=MNS3 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 320 0 1 {name=l78 sig_type=std_logic lab=B3}
C {lab_pin.sym} -230 380 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -270 350 0 0 {name=l80 sig_type=std_logic lab=GB3}
C {lab_pin.sym} -230 350 0 1 {name=l81 sig_type=std_logic lab=VSSA}
T {1.5 um a unit to VSSA} -190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -50 300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -50 270 0 1 {name=l82 sig_type=std_logic lab=B3}
C {lab_pin.sym} -50 330 0 1 {name=l83 sig_type=std_logic lab=VSSA}
T {driver of B2 (4C)} -800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 510 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 540 0 1 {name=l84 sig_type=std_logic lab=GA2}
C {lab_pin.sym} -680 480 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 510 0 0 {name=l86 sig_type=std_logic lab=D[2]}
C {lab_pin.sym} -680 510 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 610 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 580 0 1 {name=l88 sig_type=std_logic lab=GA2}
C {lab_pin.sym} -680 640 0 1 {name=l89 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -720 610 0 0 {name=l90 sig_type=std_logic lab=D[2]}
C {lab_pin.sym} -680 610 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 510 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 540 0 1 {name=l92 sig_type=std_logic lab=GB2}
C {lab_pin.sym} -480 480 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 510 0 0 {name=l94 sig_type=std_logic lab=GA2}
C {lab_pin.sym} -480 510 0 1 {name=l95 sig_type=std_logic lab=VDDA}
T {sized for the driver's gate load} -440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 610 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 580 0 1 {name=l96 sig_type=std_logic lab=GB2}
C {lab_pin.sym} -480 640 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -520 610 0 0 {name=l98 sig_type=std_logic lab=GA2}
C {lab_pin.sym} -480 610 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 510 0 0 {name=MPR2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 540 0 1 {name=l100 sig_type=std_logic lab=B2}
C {lab_pin.sym} -230 480 0 1 {name=l101 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -270 510 0 0 {name=l102 sig_type=std_logic lab=GB2}
C {lab_pin.sym} -230 510 0 1 {name=l103 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 610 0 0 {name=MNS2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 580 0 1 {name=l104 sig_type=std_logic lab=B2}
C {lab_pin.sym} -230 640 0 1 {name=l105 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -270 610 0 0 {name=l106 sig_type=std_logic lab=GB2}
C {lab_pin.sym} -230 610 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -50 560 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -50 530 0 1 {name=l108 sig_type=std_logic lab=B2}
C {lab_pin.sym} -50 590 0 1 {name=l109 sig_type=std_logic lab=VSSA}
T {driver of B1 (2C)} -800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 770 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 800 0 1 {name=l110 sig_type=std_logic lab=GA1}
C {lab_pin.sym} -680 740 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 770 0 0 {name=l112 sig_type=std_logic lab=D[1]}
C {lab_pin.sym} -680 770 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 870 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 840 0 1 {name=l114 sig_type=std_logic lab=GA1}
C {lab_pin.sym} -680 900 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -720 870 0 0 {name=l116 sig_type=std_logic lab=D[1]}
C {lab_pin.sym} -680 870 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 770 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 800 0 1 {name=l118 sig_type=std_logic lab=GB1}
C {lab_pin.sym} -480 740 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 770 0 0 {name=l120 sig_type=std_logic lab=GA1}
C {lab_pin.sym} -480 770 0 1 {name=l121 sig_type=std_logic lab=VDDA}
T {sized for the driver's gate load} -440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 870 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 840 0 1 {name=l122 sig_type=std_logic lab=GB1}
C {lab_pin.sym} -480 900 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -520 870 0 0 {name=l124 sig_type=std_logic lab=GA1}
C {lab_pin.sym} -480 870 0 1 {name=l125 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 770 0 0 {name=MPR1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 800 0 1 {name=l126 sig_type=std_logic lab=B1}
C {lab_pin.sym} -230 740 0 1 {name=l127 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -270 770 0 0 {name=l128 sig_type=std_logic lab=GB1}
C {lab_pin.sym} -230 770 0 1 {name=l129 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 870 0 0 {name=MNS1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 840 0 1 {name=l130 sig_type=std_logic lab=B1}
C {lab_pin.sym} -230 900 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -270 870 0 0 {name=l132 sig_type=std_logic lab=GB1}
C {lab_pin.sym} -230 870 0 1 {name=l133 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -50 820 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -50 790 0 1 {name=l134 sig_type=std_logic lab=B1}
C {lab_pin.sym} -50 850 0 1 {name=l135 sig_type=std_logic lab=VSSA}
T {driver of B0 (1C)} -800 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1030 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1060 0 1 {name=l136 sig_type=std_logic lab=GA0}
C {lab_pin.sym} -680 1000 0 1 {name=l137 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 1030 0 0 {name=l138 sig_type=std_logic lab=D[0]}
C {lab_pin.sym} -680 1030 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1130 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1100 0 1 {name=l140 sig_type=std_logic lab=GA0}
C {lab_pin.sym} -680 1160 0 1 {name=l141 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -720 1130 0 0 {name=l142 sig_type=std_logic lab=D[0]}
C {lab_pin.sym} -680 1130 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1030 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1060 0 1 {name=l144 sig_type=std_logic lab=GB0}
C {lab_pin.sym} -480 1000 0 1 {name=l145 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 1030 0 0 {name=l146 sig_type=std_logic lab=GA0}
C {lab_pin.sym} -480 1030 0 1 {name=l147 sig_type=std_logic lab=VDDA}
T {sized for the driver's gate load} -440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1130 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1100 0 1 {name=l148 sig_type=std_logic lab=GB0}
C {lab_pin.sym} -480 1160 0 1 {name=l149 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -520 1130 0 0 {name=l150 sig_type=std_logic lab=GA0}
C {lab_pin.sym} -480 1130 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 1030 0 0 {name=MPR0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 1060 0 1 {name=l152 sig_type=std_logic lab=B0}
C {lab_pin.sym} -230 1000 0 1 {name=l153 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -270 1030 0 0 {name=l154 sig_type=std_logic lab=GB0}
C {lab_pin.sym} -230 1030 0 1 {name=l155 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1130 0 0 {name=MNS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 1100 0 1 {name=l156 sig_type=std_logic lab=B0}
C {lab_pin.sym} -230 1160 0 1 {name=l157 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -270 1130 0 0 {name=l158 sig_type=std_logic lab=GB0}
C {lab_pin.sym} -230 1130 0 1 {name=l159 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -50 1080 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -50 1050 0 1 {name=l160 sig_type=std_logic lab=B0}
C {lab_pin.sym} -50 1110 0 1 {name=l161 sig_type=std_logic lab=VSSA}
T {driver of BF (1C)} -800 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1290 0 0 {name=MPAF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1320 0 1 {name=l162 sig_type=std_logic lab=GAF}
C {lab_pin.sym} -680 1260 0 1 {name=l163 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 1290 0 0 {name=l164 sig_type=std_logic lab=FLIP}
C {lab_pin.sym} -680 1290 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1390 0 0 {name=MNAF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1360 0 1 {name=l166 sig_type=std_logic lab=GAF}
C {lab_pin.sym} -680 1420 0 1 {name=l167 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -720 1390 0 0 {name=l168 sig_type=std_logic lab=FLIP}
C {lab_pin.sym} -680 1390 0 1 {name=l169 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1290 0 0 {name=MPBF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1320 0 1 {name=l170 sig_type=std_logic lab=GBF}
C {lab_pin.sym} -480 1260 0 1 {name=l171 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 1290 0 0 {name=l172 sig_type=std_logic lab=GAF}
C {lab_pin.sym} -480 1290 0 1 {name=l173 sig_type=std_logic lab=VDDA}
T {sized for the driver's gate load} -440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1390 0 0 {name=MNBF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1360 0 1 {name=l174 sig_type=std_logic lab=GBF}
C {lab_pin.sym} -480 1420 0 1 {name=l175 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -520 1390 0 0 {name=l176 sig_type=std_logic lab=GAF}
C {lab_pin.sym} -480 1390 0 1 {name=l177 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 1290 0 0 {name=MPRF l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 1320 0 1 {name=l178 sig_type=std_logic lab=BF}
C {lab_pin.sym} -230 1260 0 1 {name=l179 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -270 1290 0 0 {name=l180 sig_type=std_logic lab=GBF}
C {lab_pin.sym} -230 1290 0 1 {name=l181 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1390 0 0 {name=MNSF l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 1360 0 1 {name=l182 sig_type=std_logic lab=BF}
C {lab_pin.sym} -230 1420 0 1 {name=l183 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -270 1390 0 0 {name=l184 sig_type=std_logic lab=GBF}
C {lab_pin.sym} -230 1390 0 1 {name=l185 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -50 1340 0 0 {name=CWF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -50 1310 0 1 {name=l186 sig_type=std_logic lab=BF}
C {lab_pin.sym} -50 1370 0 1 {name=l187 sig_type=std_logic lab=VSSA}
T {VREF decoupling, 4 x 1.35 pF a side: the MSB step's charge droops VREF by under 0.2 LSB} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CD1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l188 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 300 -170 0 1 {name=l189 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 380 -200 0 0 {name=CD2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 1 {name=l190 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 380 -170 0 1 {name=l191 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 460 -200 0 0 {name=CD3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l192 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 460 -170 0 1 {name=l193 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 540 -200 0 0 {name=CD4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l194 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 -170 0 1 {name=l195 sig_type=std_logic lab=VSSA}
