v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped top-plate sampling switch} -900 -700 0 0 0.3 0.3 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -900 -575 0 0 {name=p2 lab=TOP}
C {ipin.sym} -900 -550 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -900 -525 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -900 -500 0 0 {name=p5 lab=VSSA}
T {hold clock} -700 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -450 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -420 0 1 {name=l6 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -680 -480 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -720 -450 0 0 {name=l8 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} -680 -450 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -350 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -380 0 1 {name=l10 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -680 -320 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -720 -350 0 0 {name=l12 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} -680 -350 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -450 0 0 {name=MS l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -280 -420 0 1 {name=l15 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -320 -450 0 0 {name=l16 sig_type=std_logic lab=G}
C {lab_pin.sym} -280 -450 0 1 {name=l17 sig_type=std_logic lab=VSSA}
T {gate at VIN + VDDA: 150 ohm at ss 0 C 1.08 V into 1.8 pF} -240 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -450 0 0 {name=CPG model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -150 -480 0 1 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} -150 -420 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 100 -450 0 0 {name=CB model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -480 0 1 {name=l20 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 100 -420 0 1 {name=l21 sig_type=std_logic lab=BOTB}
T {216 fF, six times the gate load, so the gate gets about 85% of VDDA} 120 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -520 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 -580 0 1 {name=l23 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 280 -550 0 0 {name=l24 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 -550 0 1 {name=l25 sig_type=std_logic lab=TOPB}
T {charges CB in hold; off in track with its gate at TOPB} 360 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l26 sig_type=std_logic lab=BOTB}
C {lab_pin.sym} 320 -320 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 280 -350 0 0 {name=l28 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 320 -350 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l30 sig_type=std_logic lab=BOTB}
C {lab_pin.sym} 520 -320 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 480 -350 0 0 {name=l32 sig_type=std_logic lab=G}
C {lab_pin.sym} 520 -350 0 1 {name=l33 sig_type=std_logic lab=VSSA}
T {puts VIN under CB in track} 560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -550 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -520 0 1 {name=l34 sig_type=std_logic lab=G}
C {lab_pin.sym} 520 -580 0 1 {name=l35 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 480 -550 0 0 {name=l36 sig_type=std_logic lab=GP}
C {lab_pin.sym} 520 -550 0 1 {name=l37 sig_type=std_logic lab=TOPB}
T {passes CB top to the gate; its gate follows BOTB, so VSG stays at VDDA} 560 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -520 0 1 {name=l38 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 -580 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -550 0 0 {name=l40 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 720 -550 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l42 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 -320 0 1 {name=l43 sig_type=std_logic lab=BOTB}
C {lab_pin.sym} 680 -350 0 0 {name=l44 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 720 -350 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l46 sig_type=std_logic lab=G}
C {lab_pin.sym} -280 -170 0 1 {name=l47 sig_type=std_logic lab=GD}
C {lab_pin.sym} -320 -200 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 -200 0 1 {name=l49 sig_type=std_logic lab=VSSA}
T {cascode, gate at VDDA: the discharge device never sees the boosted gate} -240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l50 sig_type=std_logic lab=GD}
C {lab_pin.sym} -280 -70 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -320 -100 0 0 {name=l52 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -280 -100 0 1 {name=l53 sig_type=std_logic lab=VSSA}
