v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -900 0 0 {name=p1 lab=START}
C {ipin.sym} -1400 -880 0 0 {name=p2 lab=STOP}
C {opin.sym} -1400 -860 0 0 {name=p3 lab=DONE}
C {ipin.sym} -1400 -840 0 0 {name=p4 lab=CLR}
C {ipin.sym} -1400 -830 0 0 {name=p10 lab=CLK}
C {opin.sym} -1400 -820 0 0 {name=p5 lab=Q[23:0]}
C {iopin.sym} -1400 -800 0 0 {name=p6 lab=IB_TDC}
C {iopin.sym} -1400 -780 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -1400 -760 0 0 {name=p8 lab=VSSA}
C {iopin.sym} -1400 -740 0 0 {name=p9 lab=VDDD}
T {24-stage delay-line TDC behind a 5-stage start delay; a DLL on a 72-stage replica holds Td = T/72} -1400 -1000 0 0 0.3 0.3 {}
T {mirrors from IB_TDC} -1400 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -500 0 0 {name=MPIB l=1u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -500 0 0 {name=l1 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} -1340 -530 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1340 -470 0 1 {name=l3 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} -1340 -500 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {10 uA in, 1 uA a finger} -1315 -512 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -340 0 0 {name=MPT l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -340 0 0 {name=l5 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} -1340 -370 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1340 -310 0 1 {name=l7 sig_type=std_logic lab=NT}
C {lab_pin.sym} -1340 -340 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {3 uA into the NMOS mirror} -1315 -352 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 -180 0 0 {name=MNT0 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -180 0 0 {name=l9 sig_type=std_logic lab=NT}
C {lab_pin.sym} -1340 -210 0 1 {name=l10 sig_type=std_logic lab=NT}
C {lab_pin.sym} -1340 -150 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -1340 -180 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {start gate and clear buffer} -200 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -900 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -900 0 0 {name=l47 sig_type=std_logic lab=START}
C {lab_pin.sym} -180 -930 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -180 -870 0 1 {name=l49 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} -180 -900 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -800 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -800 0 0 {name=l51 sig_type=std_logic lab=START}
C {lab_pin.sym} -180 -830 0 1 {name=l52 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} -180 -770 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -180 -800 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MPG1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l55 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 20 -930 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -870 0 1 {name=l57 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 -900 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {IN1 = START and not CLR} 45 -912 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPG2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l59 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 20 -830 0 1 {name=l60 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 -770 0 1 {name=l61 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 20 -800 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -680 0 0 {name=MNG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -680 0 0 {name=l63 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 20 -710 0 1 {name=l64 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 20 -650 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -680 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -680 0 0 {name=MNG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -680 0 0 {name=l67 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 220 -710 0 1 {name=l68 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 220 -650 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -680 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=MPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -900 0 0 {name=l71 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 420 -930 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -870 0 1 {name=l73 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 420 -900 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {24 clear gates} 445 -912 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MNC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l75 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 420 -830 0 1 {name=l76 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 420 -770 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -800 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 560 -840 0 0 {name=CW2 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 560 -870 0 1 {name=l79 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 560 -810 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {CLRB wire} 585 -852 0 0 0.18 0.18 {}
T {strobe = TW[4] and (STOP or DONE), held until CLR} -200 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -450 0 0 {name=MPO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -450 0 0 {name=l81 sig_type=std_logic lab=TW[4]}
C {lab_pin.sym} -180 -480 0 1 {name=l82 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -180 -420 0 1 {name=l83 sig_type=std_logic lab=SETB}
C {lab_pin.sym} -180 -450 0 1 {name=l84 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -490 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -490 0 0 {name=l85 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 20 -520 0 1 {name=l86 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -460 0 1 {name=l87 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 -490 0 1 {name=l88 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -390 0 0 {name=MPO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -390 0 0 {name=l89 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 20 -420 0 1 {name=l90 sig_type=std_logic lab=O1}
C {lab_pin.sym} 20 -360 0 1 {name=l91 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 20 -390 0 1 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -250 0 0 {name=l93 sig_type=std_logic lab=TW[4]}
C {lab_pin.sym} -180 -280 0 1 {name=l94 sig_type=std_logic lab=SETB}
C {lab_pin.sym} -180 -220 0 1 {name=l95 sig_type=std_logic lab=O2}
C {lab_pin.sym} -180 -250 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -130 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -130 0 0 {name=l97 sig_type=std_logic lab=STOP}
C {lab_pin.sym} -180 -160 0 1 {name=l98 sig_type=std_logic lab=O2}
C {lab_pin.sym} -180 -100 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -180 -130 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MNO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l101 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 20 -160 0 1 {name=l102 sig_type=std_logic lab=O2}
C {lab_pin.sym} 20 -100 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -130 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {set-reset latch} 220 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -450 0 0 {name=l105 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 220 -480 0 1 {name=l106 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 -420 0 1 {name=l107 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 220 -450 0 1 {name=l108 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -450 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -450 0 0 {name=l109 sig_type=std_logic lab=STBX}
C {lab_pin.sym} 400 -480 0 1 {name=l110 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 -420 0 1 {name=l111 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 400 -450 0 1 {name=l112 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -330 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l113 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 220 -360 0 1 {name=l114 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 220 -300 0 1 {name=l115 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 -330 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -230 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l117 sig_type=std_logic lab=STBX}
C {lab_pin.sym} 220 -260 0 1 {name=l118 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 -200 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 -230 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -70 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -70 0 0 {name=l121 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 220 -100 0 1 {name=l122 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 -40 0 1 {name=l123 sig_type=std_logic lab=STBX}
C {lab_pin.sym} 220 -70 0 1 {name=l124 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -70 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -70 0 0 {name=l125 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 400 -100 0 1 {name=l126 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 -40 0 1 {name=l127 sig_type=std_logic lab=STBX}
C {lab_pin.sym} 400 -70 0 1 {name=l128 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 0 {name=l129 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 220 20 0 1 {name=l130 sig_type=std_logic lab=STBX}
C {lab_pin.sym} 220 80 0 1 {name=l131 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 50 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l133 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 220 120 0 1 {name=l134 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 180 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 150 0 1 {name=l136 sig_type=std_logic lab=VSSA}
T {strobe drivers, 24 latches} 600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MPD1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -450 0 0 {name=l137 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 620 -480 0 1 {name=l138 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 -420 0 1 {name=l139 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 620 -450 0 1 {name=l140 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l141 sig_type=std_logic lab=STBI}
C {lab_pin.sym} 620 -380 0 1 {name=l142 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 620 -320 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 -350 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=MPD2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l145 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 820 -480 0 1 {name=l146 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -420 0 1 {name=l147 sig_type=std_logic lab=STB}
C {lab_pin.sym} 820 -450 0 1 {name=l148 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -350 0 0 {name=l149 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 820 -380 0 1 {name=l150 sig_type=std_logic lab=STB}
C {lab_pin.sym} 820 -320 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 -350 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 950 -390 0 0 {name=CW3 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 950 -420 0 1 {name=l153 sig_type=std_logic lab=STB}
C {lab_pin.sym} 950 -360 0 1 {name=l154 sig_type=std_logic lab=VSSA}
T {strobe wires} 975 -402 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1050 -390 0 0 {name=CW4 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1050 -420 0 1 {name=l155 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 1050 -360 0 1 {name=l156 sig_type=std_logic lab=VSSA}
T {last tap out} 1200 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MPE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -900 0 0 {name=l157 sig_type=std_logic lab=TAP[23]}
C {lab_pin.sym} 1220 -930 0 1 {name=l158 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -870 0 1 {name=l159 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 -900 0 1 {name=l160 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MNE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -800 0 0 {name=l161 sig_type=std_logic lab=TAP[23]}
C {lab_pin.sym} 1220 -830 0 1 {name=l162 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 -770 0 1 {name=l163 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 -800 0 1 {name=l164 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -900 0 0 {name=l165 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1420 -930 0 1 {name=l166 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 -870 0 1 {name=l167 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1420 -900 0 1 {name=l168 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -800 0 0 {name=l169 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1420 -830 0 1 {name=l170 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1420 -770 0 1 {name=l171 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 -800 0 1 {name=l172 sig_type=std_logic lab=VSSA}
T {delay line: stage k takes TAP[k-1] (TW[4] for k = 0), X[k] falls at I/C from VDDA, trips TAP[k]} -1400 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 400 0 0 {name=MRS[23:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 400 0 0 {name=l173 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} -1340 370 0 1 {name=l174 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1340 430 0 1 {name=l175 sig_type=std_logic lab=X[23:0]}
C {lab_pin.sym} -1340 400 0 1 {name=l176 sig_type=std_logic lab=VDDA}
T {parallel clear, all stages at once} -1315 388 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 400 0 0 {name=MPU[23:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 400 0 0 {name=l177 sig_type=std_logic lab=TAP[22:0],TW[4]}
C {lab_pin.sym} -1040 370 0 1 {name=l178 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1040 430 0 1 {name=l179 sig_type=std_logic lab=X[23:0]}
C {lab_pin.sym} -1040 400 0 1 {name=l180 sig_type=std_logic lab=VDDA}
T {precharge while IN low} -1015 388 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 540 0 0 {name=MSW[23:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 540 0 0 {name=l181 sig_type=std_logic lab=TAP[22:0],TW[4]}
C {lab_pin.sym} -1040 510 0 1 {name=l182 sig_type=std_logic lab=X[23:0]}
C {lab_pin.sym} -1040 570 0 1 {name=l183 sig_type=std_logic lab=S[23:0]}
C {lab_pin.sym} -1040 540 0 1 {name=l184 sig_type=std_logic lab=VSSA}
T {start switch} -1015 528 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 680 0 0 {name=MCS[23:0] l=2u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 680 0 0 {name=l185 sig_type=std_logic lab=VBM}
C {lab_pin.sym} -1040 650 0 1 {name=l186 sig_type=std_logic lab=S[23:0]}
C {lab_pin.sym} -1040 710 0 1 {name=l187 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -1040 680 0 1 {name=l188 sig_type=std_logic lab=VSSA}
T {starve, 4 reference units
long L for output resistance} -1015 668 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -1360 560 0 0 {name=CT[23:0] model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} -1360 530 0 1 {name=l189 sig_type=std_logic lab=X[23:0]}
C {lab_pin.sym} -1360 590 0 1 {name=l190 sig_type=std_logic lab=VSSA}
T {7 fF timing cap} -1335 548 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 400 0 0 {name=MIP[23:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 400 0 0 {name=l191 sig_type=std_logic lab=X[23:0]}
C {lab_pin.sym} -680 370 0 1 {name=l192 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -680 430 0 1 {name=l193 sig_type=std_logic lab=TAP[23:0]}
C {lab_pin.sym} -680 400 0 1 {name=l194 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 540 0 0 {name=MIN[23:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 540 0 0 {name=l195 sig_type=std_logic lab=X[23:0]}
C {lab_pin.sym} -680 510 0 1 {name=l196 sig_type=std_logic lab=TAP[23:0]}
C {lab_pin.sym} -680 570 0 1 {name=l197 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -680 540 0 1 {name=l198 sig_type=std_logic lab=VSSA}
T {low trip point, less Td drift
with VDDA} -655 528 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} -500 480 0 0 {name=CW5[23:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -500 450 0 1 {name=l199 sig_type=std_logic lab=TAP[23:0]}
C {lab_pin.sym} -500 510 0 1 {name=l200 sig_type=std_logic lab=VSSA}
T {tap wires} -475 468 0 0 0.18 0.18 {}
T {capture latches (C2MOS), transparent while STB low, Q[k] = TAP[k] at the strobe} -200 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 400 0 0 {name=MLP1[23:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 400 0 0 {name=l201 sig_type=std_logic lab=TAP[23:0]}
C {lab_pin.sym} -140 370 0 1 {name=l202 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -140 430 0 1 {name=l203 sig_type=std_logic lab=LA[23:0]}
C {lab_pin.sym} -140 400 0 1 {name=l204 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 500 0 0 {name=MLP2[23:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 500 0 0 {name=l205 sig_type=std_logic lab=STB}
C {lab_pin.sym} -140 470 0 1 {name=l206 sig_type=std_logic lab=LA[23:0]}
C {lab_pin.sym} -140 530 0 1 {name=l207 sig_type=std_logic lab=LN[23:0]}
C {lab_pin.sym} -140 500 0 1 {name=l208 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 620 0 0 {name=MLN2[23:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 620 0 0 {name=l209 sig_type=std_logic lab=STBB}
C {lab_pin.sym} -140 590 0 1 {name=l210 sig_type=std_logic lab=LN[23:0]}
C {lab_pin.sym} -140 650 0 1 {name=l211 sig_type=std_logic lab=LB[23:0]}
C {lab_pin.sym} -140 620 0 1 {name=l212 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 720 0 0 {name=MLN1[23:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 720 0 0 {name=l213 sig_type=std_logic lab=TAP[23:0]}
C {lab_pin.sym} -140 690 0 1 {name=l214 sig_type=std_logic lab=LB[23:0]}
C {lab_pin.sym} -140 750 0 1 {name=l215 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -140 720 0 1 {name=l216 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=MLP5[23:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 400 0 0 {name=l217 sig_type=std_logic lab=LN[23:0]}
C {lab_pin.sym} 160 370 0 1 {name=l218 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 160 430 0 1 {name=l219 sig_type=std_logic lab=Q[23:0]}
C {lab_pin.sym} 160 400 0 1 {name=l220 sig_type=std_logic lab=VDDD}
T {drives the Q load} 185 388 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 500 0 0 {name=MLN5[23:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 500 0 0 {name=l221 sig_type=std_logic lab=LN[23:0]}
C {lab_pin.sym} 160 470 0 1 {name=l222 sig_type=std_logic lab=Q[23:0]}
C {lab_pin.sym} 160 530 0 1 {name=l223 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 500 0 1 {name=l224 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 400 0 0 {name=MLP3[23:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 400 0 0 {name=l225 sig_type=std_logic lab=Q[23:0]}
C {lab_pin.sym} 460 370 0 1 {name=l226 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 460 430 0 1 {name=l227 sig_type=std_logic lab=LC[23:0]}
C {lab_pin.sym} 460 400 0 1 {name=l228 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 500 0 0 {name=MLP4[23:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 0 {name=l229 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 460 470 0 1 {name=l230 sig_type=std_logic lab=LC[23:0]}
C {lab_pin.sym} 460 530 0 1 {name=l231 sig_type=std_logic lab=LN[23:0]}
C {lab_pin.sym} 460 500 0 1 {name=l232 sig_type=std_logic lab=VDDD}
T {hold path} 485 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 620 0 0 {name=MLN4[23:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l233 sig_type=std_logic lab=STB}
C {lab_pin.sym} 460 590 0 1 {name=l234 sig_type=std_logic lab=LN[23:0]}
C {lab_pin.sym} 460 650 0 1 {name=l235 sig_type=std_logic lab=LE[23:0]}
C {lab_pin.sym} 460 620 0 1 {name=l236 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 720 0 0 {name=MLN3[23:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l237 sig_type=std_logic lab=Q[23:0]}
C {lab_pin.sym} 460 690 0 1 {name=l238 sig_type=std_logic lab=LE[23:0]}
C {lab_pin.sym} 460 750 0 1 {name=l239 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 460 720 0 1 {name=l240 sig_type=std_logic lab=VSSA}
T {DLL loop: charge pump on VC; each line gets its own RC-filtered copy of VC} 1800 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1000 0 0 {name=MPUP l=1u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -1000 0 0 {name=n1 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} 1820 -1030 0 1 {name=n2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -970 0 1 {name=n3 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 1820 -1000 0 1 {name=n4 sig_type=std_logic lab=VDDA}
T {UP source, 6 uA from IB_TDC: about 0.7 of the error corrected at once} 1845 -1012 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -880 0 0 {name=MSUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -880 0 0 {name=n5 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1820 -910 0 1 {name=n6 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 1820 -850 0 1 {name=n7 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1820 -880 0 1 {name=n8 sig_type=std_logic lab=VDDA}
T {UP switch} 1845 -892 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -760 0 0 {name=MSDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -760 0 0 {name=n9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1820 -790 0 1 {name=n10 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1820 -730 0 1 {name=n11 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1820 -760 0 1 {name=n12 sig_type=std_logic lab=VSSA}
T {DN switch} 1845 -772 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -640 0 0 {name=MNDN l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -640 0 0 {name=n13 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1820 -670 0 1 {name=n14 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1820 -610 0 1 {name=n15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1820 -640 0 1 {name=n16 sig_type=std_logic lab=VSSA}
T {DN sink, 6 uA: 2 x NT} 1845 -652 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -1000 0 0 {name=CL model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1030 0 1 {name=n17 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2100 -970 0 1 {name=n18 sig_type=std_logic lab=VSSA}
T {loop node, 1 pF} 2125 -1012 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 -850 0 0 {name=RM w=0.5u l=16u model=rppd body=VSSA spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2100 -880 0 1 {name=n19 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2100 -820 0 1 {name=n20 sig_type=std_logic lab=VBM}
T {main feed, 17 kohm: VBM follows a lock-point step within 100 ns} 2125 -862 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=CM model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 1 {name=n21 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 2100 -670 0 1 {name=n22 sig_type=std_logic lab=VSSA}
T {main bias node, 3 pF: about 55 ns with RM} 2125 -712 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -580 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -610 0 1 {name=n23 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 2100 -550 0 1 {name=n24 sig_type=std_logic lab=VSSA}
T {VBM wire} 2125 -592 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 -850 0 0 {name=RRF w=0.5u l=20u model=rppd body=VSSA spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2400 -880 0 1 {name=n25 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2400 -820 0 1 {name=n26 sig_type=std_logic lab=VBR}
T {replica feed, 21 kohm: 25 ns with CR, keeps replica kicks off VC} 2425 -862 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -700 0 0 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -730 0 1 {name=n27 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 2400 -670 0 1 {name=n28 sig_type=std_logic lab=VSSA}
T {replica bias node, 1 pF} 2425 -712 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -580 0 0 {name=CW7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2400 -610 0 1 {name=n29 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 2400 -550 0 1 {name=n30 sig_type=std_logic lab=VSSA}
T {VBR wire} 2425 -592 0 0 0.18 0.18 {}
T {power-up preset: VC pulled to a VDDA/R_d diode bias until PT charges} 1800 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPPT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=n31 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} 1820 -330 0 1 {name=n32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -270 0 1 {name=n33 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 -300 0 1 {name=n34 sig_type=std_logic lab=VDDA}
T {1 uA into CPT} 1845 -312 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -300 0 0 {name=CPT model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=n35 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2100 -270 0 1 {name=n36 sig_type=std_logic lab=VSSA}
T {0.8 pF: preset lasts about 0.45 us from IB_TDC, past the end of a 1 us supply ramp} 2125 -312 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MPI1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=n37 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 -180 0 1 {name=n38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -120 0 1 {name=n39 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1820 -150 0 1 {name=n40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -50 0 0 {name=MNI1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 0 {name=n41 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 -80 0 1 {name=n42 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1820 -20 0 1 {name=n43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1820 -50 0 1 {name=n44 sig_type=std_logic lab=VSSA}
T {PRE high while PT is low} 1845 -62 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=n45 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2120 -180 0 1 {name=n46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 -120 0 1 {name=n47 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 -150 0 1 {name=n48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -50 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -50 0 0 {name=n49 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2120 -80 0 1 {name=n50 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2120 -20 0 1 {name=n51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 -50 0 1 {name=n52 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MPRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=n53 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1820 70 0 1 {name=n54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 130 0 1 {name=n55 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 1820 100 0 1 {name=n56 sig_type=std_logic lab=VDDA}
T {preset feed switch} 1845 88 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 220 0 0 {name=RD w=0.5u l=13.5u model=rppd body=VSSA spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1800 190 0 1 {name=n57 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 1800 250 0 1 {name=n58 sig_type=std_logic lab=VC}
T {R_d, 14 kohm: preset current (VDDA - VC)/R_d, VC near lock at tt} 1825 208 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MDP l=2u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=n59 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2120 70 0 1 {name=n60 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2120 130 0 1 {name=n61 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 2120 100 0 1 {name=n62 sig_type=std_logic lab=VSSA}
T {preset diode, one stage starve device} 2145 88 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MDS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 220 0 0 {name=n63 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2120 190 0 1 {name=n64 sig_type=std_logic lab=PR2}
C {lab_pin.sym} 2120 250 0 1 {name=n65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 220 0 1 {name=n66 sig_type=std_logic lab=VSSA}
T {diode switch} 2145 208 0 0 0.18 0.18 {}
T {launch every 4th CLK (Johnson pair A B), detector reset while A is low; every 2nd while ACQ} 2700 -1080 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2800 -1000 0 0 {name=XJA VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 2710 -1020 0 0 {name=n67 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2710 -1000 0 0 {name=n68 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2710 -980 0 0 {name=n69 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2890 -1020 0 1 {name=n70 sig_type=std_logic lab=A}
C {lab_pin.sym} 2890 -1000 0 1 {name=n71 sig_type=std_logic lab=AN}
T {A: high 2 of 4 periods (1 of 2 while ACQ); held at 0 during the preset} 2740 -1060 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2800 -850 0 0 {name=XJB VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 2710 -870 0 0 {name=n72 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2710 -850 0 0 {name=n73 sig_type=std_logic lab=A}
C {lab_pin.sym} 2710 -830 0 0 {name=n74 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2890 -870 0 1 {name=n75 sig_type=std_logic lab=B}
C {lab_pin.sym} 2890 -850 0 1 {name=n76 sig_type=std_logic lab=BN}
T {B: A one period later} 2740 -910 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3100 -1000 0 0 {name=XBR VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 3060 -1000 0 0 {name=n77 sig_type=std_logic lab=A}
C {lab_pin.sym} 3140 -1000 0 1 {name=n78 sig_type=std_logic lab=RIN}
T {launch into the replica} 3040 -1060 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3100 -850 0 0 {name=XBE VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 3060 -850 0 0 {name=n79 sig_type=std_logic lab=B}
C {lab_pin.sym} 3140 -850 0 1 {name=n80 sig_type=std_logic lab=BE}
T {reference edge, same path as the launch} 3040 -910 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2800 -700 0 0 {name=XDE VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 2710 -720 0 0 {name=n81 sig_type=std_logic lab=BE}
C {lab_pin.sym} 2710 -700 0 0 {name=n82 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2710 -680 0 0 {name=n83 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2890 -720 0 1 {name=n84 sig_type=std_logic lab=E}
C {lab_pin.sym} 2890 -700 0 1 {name=n85 sig_type=std_logic lab=EN}
T {E: reference edge seen} 2740 -760 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2800 -550 0 0 {name=XDR VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 2710 -570 0 0 {name=n86 sig_type=std_logic lab=RT[71]}
C {lab_pin.sym} 2710 -550 0 0 {name=n87 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2710 -530 0 0 {name=n88 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2890 -570 0 1 {name=n89 sig_type=std_logic lab=RF}
C {lab_pin.sym} 2890 -550 0 1 {name=n90 sig_type=std_logic lab=RFN}
T {RF: replica edge seen} 2740 -610 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3100 -700 0 0 {name=XUP VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 3040 -720 0 0 {name=n91 sig_type=std_logic lab=E}
C {lab_pin.sym} 3040 -680 0 0 {name=n92 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 3160 -700 0 1 {name=n93 sig_type=std_logic lab=UPB}
T {UP = E and not RF (also a missing edge)} 3040 -760 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3100 -550 0 0 {name=XDN VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 3040 -570 0 0 {name=n94 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 3040 -530 0 0 {name=n95 sig_type=std_logic lab=E}
C {lab_pin.sym} 3160 -550 0 1 {name=n96 sig_type=std_logic lab=DN}
T {DN = RF and not E} 3040 -610 0 0 0.18 0.18 {}
T {replica line: 72 stages identical to the main stage, tap k loads: next stage, one gate, wire} 1800 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MRRS[71:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=n97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 470 0 1 {name=n98 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 530 0 1 {name=n99 sig_type=std_logic lab=RX[71:0]}
C {lab_pin.sym} 1820 500 0 1 {name=n100 sig_type=std_logic lab=VDDA}
T {clear device, held off} 1845 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MRPU[71:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=n101 sig_type=std_logic lab=RT[70:0],RIN}
C {lab_pin.sym} 2120 470 0 1 {name=n102 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 530 0 1 {name=n103 sig_type=std_logic lab=RX[71:0]}
C {lab_pin.sym} 2120 500 0 1 {name=n104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MRSW[71:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 640 0 0 {name=n105 sig_type=std_logic lab=RT[70:0],RIN}
C {lab_pin.sym} 2120 610 0 1 {name=n106 sig_type=std_logic lab=RX[71:0]}
C {lab_pin.sym} 2120 670 0 1 {name=n107 sig_type=std_logic lab=RS[71:0]}
C {lab_pin.sym} 2120 640 0 1 {name=n108 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MRCS[71:0] l=2u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 780 0 0 {name=n109 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 2120 750 0 1 {name=n110 sig_type=std_logic lab=RS[71:0]}
C {lab_pin.sym} 2120 810 0 1 {name=n111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2120 780 0 1 {name=n112 sig_type=std_logic lab=VSSA}
T {starve from VBR} 2145 768 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=CRT[71:0] model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 1 {name=n113 sig_type=std_logic lab=RX[71:0]}
C {lab_pin.sym} 1800 730 0 1 {name=n114 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MRIP[71:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=n115 sig_type=std_logic lab=RX[71:0]}
C {lab_pin.sym} 2420 470 0 1 {name=n116 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 530 0 1 {name=n117 sig_type=std_logic lab=RT[71:0]}
C {lab_pin.sym} 2420 500 0 1 {name=n118 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MRIN[71:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 640 0 0 {name=n119 sig_type=std_logic lab=RX[71:0]}
C {lab_pin.sym} 2420 610 0 1 {name=n120 sig_type=std_logic lab=RT[71:0]}
C {lab_pin.sym} 2420 670 0 1 {name=n121 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2420 640 0 1 {name=n122 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2700 500 0 0 {name=CW8[71:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 470 0 1 {name=n123 sig_type=std_logic lab=RT[71:0]}
C {lab_pin.sym} 2700 530 0 1 {name=n124 sig_type=std_logic lab=VSSA}
T {tap wires} 2725 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 680 0 0 {name=MRL[70:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 680 0 0 {name=n125 sig_type=std_logic lab=RT[70:0]}
C {lab_pin.sym} 2720 650 0 1 {name=n126 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2720 710 0 1 {name=n127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2720 680 0 1 {name=n128 sig_type=std_logic lab=VSSA}
T {tap load: one gate of the latch input area} 2745 668 0 0 0.18 0.18 {}
T {mode mux: A toggles while ACQ} 3400 -1080 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 3500 -1000 0 0 {name=XMA VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 3460 -1020 0 0 {name=n201 sig_type=std_logic lab=BN}
C {lab_pin.sym} 3460 -980 0 0 {name=n202 sig_type=std_logic lab=AN}
C {lab_pin.sym} 3460 -940 0 0 {name=n203 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 3540 -1000 0 1 {name=n204 sig_type=std_logic lab=DA}
T {detector reset: A low, and while ACQ also CLK low (the half period before each launch)} 3400 -880 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 3500 -800 0 0 {name=XRS VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 3420 -840 0 0 {name=n205 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3420 -800 0 0 {name=n206 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 3420 -760 0 0 {name=n207 sig_type=std_logic lab=A}
C {lab_pin.sym} 3580 -800 0 1 {name=n208 sig_type=std_logic lab=RSTB}
T {acquisition (ACQ, from the preset until FT charges): launch every 2nd CLK, pump x4, VBM on VC} 3400 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=MPUF l=1u w=18u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -600 0 0 {name=n209 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} 3420 -630 0 1 {name=n210 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3420 -570 0 1 {name=n211 sig_type=std_logic lab=PU2}
C {lab_pin.sym} 3420 -600 0 1 {name=n212 sig_type=std_logic lab=VDDA}
T {UP source added while ACQ, 18 uA: pump x4, about 0.8 of the error corrected at once} 3445 -612 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -360 0 0 {name=MSUF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -360 0 0 {name=n217 sig_type=std_logic lab=UPFB}
C {lab_pin.sym} 3420 -390 0 1 {name=n218 sig_type=std_logic lab=PU2}
C {lab_pin.sym} 3420 -330 0 1 {name=n219 sig_type=std_logic lab=VC}
C {lab_pin.sym} 3420 -360 0 1 {name=n220 sig_type=std_logic lab=VDDA}
T {UP switch, only while ACQ} 3445 -372 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -240 0 0 {name=MSDF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -240 0 0 {name=n221 sig_type=std_logic lab=DNF}
C {lab_pin.sym} 3420 -270 0 1 {name=n222 sig_type=std_logic lab=VC}
C {lab_pin.sym} 3420 -210 0 1 {name=n223 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 3420 -240 0 1 {name=n224 sig_type=std_logic lab=VSSA}
T {DN switch, only while ACQ} 3445 -252 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MNDF l=2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 0 0 0 {name=n229 sig_type=std_logic lab=NT}
C {lab_pin.sym} 3420 -30 0 1 {name=n230 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 3420 30 0 1 {name=n231 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3420 0 0 1 {name=n232 sig_type=std_logic lab=VSSA}
T {DN sink added while ACQ, 18 uA: 6 x NT} 3445 -12 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -600 0 0 {name=MBN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -600 0 0 {name=n233 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 3720 -630 0 1 {name=n234 sig_type=std_logic lab=VC}
C {lab_pin.sym} 3720 -570 0 1 {name=n235 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 3720 -600 0 1 {name=n236 sig_type=std_logic lab=VSSA}
T {RM bypass while ACQ} 3745 -612 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -480 0 0 {name=MBP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -480 0 0 {name=n237 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 3720 -510 0 1 {name=n238 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 3720 -450 0 1 {name=n239 sig_type=std_logic lab=VC}
C {lab_pin.sym} 3720 -480 0 1 {name=n240 sig_type=std_logic lab=VDDA}
T {(transmission gate: VC mid-rail at 1.08 V)} 3745 -492 0 0 0.18 0.18 {}
T {acquisition timer: FT held at 0 by PRE, then 1 uA into CFT} 3700 -380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=MPFT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -300 0 0 {name=n241 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} 3720 -330 0 1 {name=n242 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3720 -270 0 1 {name=n243 sig_type=std_logic lab=FT}
C {lab_pin.sym} 3720 -300 0 1 {name=n244 sig_type=std_logic lab=VDDA}
T {1 uA into CFT} 3745 -312 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -180 0 0 {name=MNFR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -180 0 0 {name=n245 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 3720 -210 0 1 {name=n246 sig_type=std_logic lab=FT}
C {lab_pin.sym} 3720 -150 0 1 {name=n247 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3720 -180 0 1 {name=n248 sig_type=std_logic lab=VSSA}
T {FT reset during the preset} 3745 -192 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -300 0 0 {name=CFT model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -330 0 1 {name=n249 sig_type=std_logic lab=FT}
C {lab_pin.sym} 4000 -270 0 1 {name=n250 sig_type=std_logic lab=VSSA}
T {1.4 pF: ACQ lasts 0.5 to 0.8 us after the preset (fast_hot to slow_cold)} 4025 -312 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -60 0 0 {name=MPF1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -60 0 0 {name=n251 sig_type=std_logic lab=FT}
C {lab_pin.sym} 3720 -90 0 1 {name=n252 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3720 -30 0 1 {name=n253 sig_type=std_logic lab=AQ1}
C {lab_pin.sym} 3720 -60 0 1 {name=n254 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 40 0 0 {name=MNF1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 40 0 0 {name=n255 sig_type=std_logic lab=FT}
C {lab_pin.sym} 3720 10 0 1 {name=n256 sig_type=std_logic lab=AQ1}
C {lab_pin.sym} 3720 70 0 1 {name=n257 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3720 40 0 1 {name=n258 sig_type=std_logic lab=VSSA}
T {AQ1 high while FT low} 3745 28 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 160 0 0 {name=MPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 160 0 0 {name=n259 sig_type=std_logic lab=AQ1}
C {lab_pin.sym} 3720 130 0 1 {name=n260 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3720 190 0 1 {name=n261 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 3720 160 0 1 {name=n262 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 260 0 0 {name=MNF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 260 0 0 {name=n263 sig_type=std_logic lab=AQ1}
C {lab_pin.sym} 3720 230 0 1 {name=n264 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 3720 290 0 1 {name=n265 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3720 260 0 1 {name=n266 sig_type=std_logic lab=VSSA}
T {three stages: a sharp edge from the slow ramp} 3745 248 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 160 0 0 {name=MPF3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 160 0 0 {name=n267 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 4020 130 0 1 {name=n268 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4020 190 0 1 {name=n269 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 4020 160 0 1 {name=n270 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 260 0 0 {name=MNF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 260 0 0 {name=n271 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 4020 230 0 1 {name=n272 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 4020 290 0 1 {name=n273 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4020 260 0 1 {name=n274 sig_type=std_logic lab=VSSA}
T {added pump gated with ACQ: UPF = E and not RF and ACQ, DNF = RF and not E and ACQ} 4100 -720 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 4200 -620 0 0 {name=XUPF VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 4140 -660 0 0 {name=n301 sig_type=std_logic lab=E}
C {lab_pin.sym} 4140 -620 0 0 {name=n302 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 4140 -580 0 0 {name=n303 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 4260 -620 0 1 {name=n304 sig_type=std_logic lab=UPFB}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 4200 -460 0 0 {name=XDNF VDD=VDDD VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 4140 -500 0 0 {name=n305 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 4140 -460 0 0 {name=n306 sig_type=std_logic lab=E}
C {lab_pin.sym} 4140 -420 0 0 {name=n307 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 4260 -460 0 1 {name=n308 sig_type=std_logic lab=DNF}
T {start delay: five line stages on VBM, so the loop holds it at 5 Td} -1400 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 1000 0 0 {name=MRW[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 1000 0 0 {name=lw1 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} -1340 970 0 1 {name=lw2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1340 1030 0 1 {name=lw3 sig_type=std_logic lab=XW[4:0]}
C {lab_pin.sym} -1340 1000 0 1 {name=lw4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 1000 0 0 {name=MPW[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 1000 0 0 {name=lw5 sig_type=std_logic lab=TW[3:0],IN1}
C {lab_pin.sym} -1040 970 0 1 {name=lw6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1040 1030 0 1 {name=lw7 sig_type=std_logic lab=XW[4:0]}
C {lab_pin.sym} -1040 1000 0 1 {name=lw8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 1140 0 0 {name=MSWW[4:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 1140 0 0 {name=lw9 sig_type=std_logic lab=TW[3:0],IN1}
C {lab_pin.sym} -1040 1110 0 1 {name=lw10 sig_type=std_logic lab=XW[4:0]}
C {lab_pin.sym} -1040 1170 0 1 {name=lw11 sig_type=std_logic lab=SW[4:0]}
C {lab_pin.sym} -1040 1140 0 1 {name=lw12 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 1280 0 0 {name=MCSW[4:0] l=2u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 1280 0 0 {name=lw13 sig_type=std_logic lab=VBM}
C {lab_pin.sym} -1040 1250 0 1 {name=lw14 sig_type=std_logic lab=SW[4:0]}
C {lab_pin.sym} -1040 1310 0 1 {name=lw15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -1040 1280 0 1 {name=lw16 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} -1360 1160 0 0 {name=CTW[4:0] model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} -1360 1130 0 1 {name=lw17 sig_type=std_logic lab=XW[4:0]}
C {lab_pin.sym} -1360 1190 0 1 {name=lw18 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1000 0 0 {name=MIPW[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 1000 0 0 {name=lw19 sig_type=std_logic lab=XW[4:0]}
C {lab_pin.sym} -680 970 0 1 {name=lw20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -680 1030 0 1 {name=lw21 sig_type=std_logic lab=TW[4:0]}
C {lab_pin.sym} -680 1000 0 1 {name=lw22 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1140 0 0 {name=MINW[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 1140 0 0 {name=lw23 sig_type=std_logic lab=XW[4:0]}
C {lab_pin.sym} -680 1110 0 1 {name=lw24 sig_type=std_logic lab=TW[4:0]}
C {lab_pin.sym} -680 1170 0 1 {name=lw25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -680 1140 0 1 {name=lw26 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -500 1080 0 0 {name=CWW[4:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -500 1050 0 1 {name=lw27 sig_type=std_logic lab=TW[4:0]}
C {lab_pin.sym} -500 1110 0 1 {name=lw28 sig_type=std_logic lab=VSSA}
