v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=PRE}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=RUN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=TRIM[5:0]}
C {opin.sym} -400 -480 0 0 {name=p5 lab=RAMPP}
C {opin.sym} -400 -450 0 0 {name=p6 lab=RAMPN}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=IB_CMP}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=IB_TDC}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VSSA}
T {VREF/R reference} 0 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R0 w=0.5u l=151u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=VSSA}
T {77k sets 10u at 0.77 V} -40 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RF w=0.5u l=4u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 -370 0 1 {name=l4 sig_type=std_logic lab=FB}
T {loop-gain break point} -40 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MA1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {input pair, 1.25u each} -40 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {load} -40 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 430 0 1 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MA5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 570 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 630 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {tail 2.5u on VREF, not NB: an NB tail allowed a second state} -40 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l25 sig_type=std_logic lab=PG}
C {lab_pin.sym} 0 830 0 1 {name=l26 sig_type=std_logic lab=X}
T {Miller 0.6p, pole split} -40 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=MP0 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -600 0 0 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 280 -570 0 1 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -630 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -600 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {master 10u} 220 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 -400 0 0 {name=CWPG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 -430 0 1 {name=l31 sig_type=std_logic lab=PG}
C {lab_pin.sym} 260 -370 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {gate bus} 220 -475 0 0 0.2 0.2 {}
T {start-up} 1240 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -600 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -600 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1260 -570 0 1 {name=l34 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1260 -630 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1260 -600 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {weak pull-up, 0.1u} 1200 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -400 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -400 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1260 -430 0 1 {name=l38 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1260 -370 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1260 -400 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {senses bias} 1200 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -200 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 0 {name=l41 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1260 -230 0 1 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1260 -170 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1260 -200 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {kicks PG low} 1200 -275 0 0 0.2 0.2 {}
T {cascode bias} 2480 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -600 0 0 {name=MB1 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -600 0 0 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2500 -570 0 1 {name=l46 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2500 -630 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2500 -600 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {2.5u} 2440 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -400 0 0 {name=MB2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -400 0 0 {name=l49 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2500 -430 0 1 {name=l50 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2500 -370 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2500 -400 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {low W/L diode} 2440 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -200 0 0 {name=MB3 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -200 0 0 {name=l53 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2500 -230 0 1 {name=l54 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2500 -170 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2500 -200 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {fed from VCN, so no dead start} 2440 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 0 0 0 {name=MB4 l=4u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2500 30 0 1 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2500 -30 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2500 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {VCP 0.38 V at slow_cold: wide cascodes at low overdrive} 2440 -75 0 0 0.2 0.2 {}
T {nmos bias} 3720 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -600 0 0 {name=MB5 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 -600 0 0 {name=l61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3740 -570 0 1 {name=l62 sig_type=std_logic lab=PB5}
C {lab_pin.sym} 3740 -630 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3740 -600 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {5u} 3680 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -400 0 0 {name=MB6 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 -400 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3740 -370 0 1 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3740 -430 0 1 {name=l67 sig_type=std_logic lab=PB5}
C {lab_pin.sym} 3740 -400 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {wide: PB5 near its old level with VCP raised, so IB_CMP and IB_TDC stay} 3680 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -200 0 0 {name=MB7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -200 0 0 {name=l69 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3740 -230 0 1 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3740 -170 0 1 {name=l71 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 3740 -200 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {cascoded diode} 3680 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 0 0 0 {name=MB8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 0 0 0 {name=l73 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3740 -30 0 1 {name=l74 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 3740 30 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3740 0 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 200 0 0 {name=MI1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 200 0 0 {name=l77 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3740 170 0 1 {name=l78 sig_type=std_logic lab=IC1}
C {lab_pin.sym} 3740 230 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3740 200 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {IB_CMP 10u} 3680 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 400 0 0 {name=MI2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 400 0 0 {name=l81 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3740 370 0 1 {name=l82 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 3740 430 0 1 {name=l83 sig_type=std_logic lab=IC1}
C {lab_pin.sym} 3740 400 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 600 0 0 {name=MI3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 600 0 0 {name=l85 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3740 570 0 1 {name=l86 sig_type=std_logic lab=IT1}
C {lab_pin.sym} 3740 630 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3740 600 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {IB_TDC 10u} 3680 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 800 0 0 {name=MI4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 800 0 0 {name=l89 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3740 770 0 1 {name=l90 sig_type=std_logic lab=IB_TDC}
C {lab_pin.sym} 3740 830 0 1 {name=l91 sig_type=std_logic lab=IT1}
C {lab_pin.sym} 3740 800 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {trim} 4960 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 -400 0 0 {name=MT9 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5200 -400 0 0 {name=l129 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 5240 -370 0 1 {name=l130 sig_type=std_logic lab=NR}
C {lab_pin.sym} 5240 -430 0 1 {name=l131 sig_type=std_logic lab=TS}
C {lab_pin.sym} 5240 -400 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 -200 0 0 {name=MT10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 -200 0 0 {name=l133 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 5240 -230 0 1 {name=l134 sig_type=std_logic lab=NR}
C {lab_pin.sym} 5240 -170 0 1 {name=l135 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 5240 -200 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 0 0 0 {name=MT11 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 0 0 0 {name=l137 sig_type=std_logic lab=NR}
C {lab_pin.sym} 5240 -30 0 1 {name=l138 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 5240 30 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5240 0 0 1 {name=l140 sig_type=std_logic lab=VSSA}
T {falling ramp, P side} 6200 -720 0 0 0.4 0.4 {}
T {MR11-MR14 and MQ15-MQ18 steer a copy of the ramp current into the follower outputs during RUN. It carries the C-DAC charging current, so the follower current and VGS stay put and the ramp starts without a follower lag.} 0 -860 0 0 0.25 0.25 {}
T {Both outputs are NMOS followers, which answer a downward kick (the SAR steps, through the 8C injection caps) with their full pull-up. Each follower's sink is the shunt of a flipped follower: a one-finger copy of the follower (MH1, MH5) runs at a fixed 2.9u and, level-shifted, drives the sink's gate, so a rise of the output (the top plates' jump when tracking starts) is pulled down as hard as a fall is pulled up, and the rest level is the copy's VGS. The follower's current is that copy's density, all the time, so VGS does not step at PRE or at SAMPLE.} 0 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -600 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -600 0 0 {name=l149 sig_type=std_logic lab=NR}
C {lab_pin.sym} 6220 -630 0 1 {name=l150 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 6220 -570 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 6220 -600 0 1 {name=l152 sig_type=std_logic lab=VSSA}
T {ramp sink} 6160 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -400 0 0 {name=MR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -400 0 0 {name=l153 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 6220 -430 0 1 {name=l154 sig_type=std_logic lab=PSD}
C {lab_pin.sym} 6220 -370 0 1 {name=l155 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 6220 -400 0 1 {name=l156 sig_type=std_logic lab=VSSA}
T {cascode} 6160 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -200 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -200 0 0 {name=l157 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 6220 -230 0 1 {name=l158 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6220 -170 0 1 {name=l159 sig_type=std_logic lab=PSD}
C {lab_pin.sym} 6220 -200 0 1 {name=l160 sig_type=std_logic lab=VSSA}
T {steer into cap} 6160 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 0 0 0 {name=l161 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 6220 -30 0 1 {name=l162 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 6220 30 0 1 {name=l163 sig_type=std_logic lab=PSD}
C {lab_pin.sym} 6220 0 0 1 {name=l164 sig_type=std_logic lab=VSSA}
T {steer to dump} 6160 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6200 200 0 0 {name=CRP[7:0] model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6200 170 0 1 {name=l165 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6200 230 0 1 {name=l166 sig_type=std_logic lab=VSSA}
T {ramp cap 8 x 74f} 6160 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 400 0 0 {name=MR5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 400 0 0 {name=l167 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 6220 430 0 1 {name=l168 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6220 370 0 1 {name=l169 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 6220 400 0 1 {name=l170 sig_type=std_logic lab=VREF}
T {reset to VREF, own n-well} 6160 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 600 0 0 {name=MR6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 600 0 0 {name=l171 sig_type=std_logic lab=RST}
C {lab_pin.sym} 6220 630 0 1 {name=l172 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6220 570 0 1 {name=l173 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6220 600 0 1 {name=l174 sig_type=std_logic lab=VREF}
T {half-size dummy} 6160 525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6200 800 0 0 {name=CSP model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {lab_pin.sym} 6200 770 0 1 {name=l175 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6200 830 0 1 {name=l176 sig_type=std_logic lab=DP}
T {pre-step, VREF x CSP/C} 6160 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6460 -600 0 0 {name=MR7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6440 -600 0 0 {name=l177 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 6480 -570 0 1 {name=l178 sig_type=std_logic lab=DP}
C {lab_pin.sym} 6480 -630 0 1 {name=l179 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 6480 -600 0 1 {name=l180 sig_type=std_logic lab=VREF}
T {step driver on VREF} 6420 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 -400 0 0 {name=MR8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 -400 0 0 {name=l181 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 6480 -430 0 1 {name=l182 sig_type=std_logic lab=DP}
C {lab_pin.sym} 6480 -370 0 1 {name=l183 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 6480 -400 0 1 {name=l184 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 -200 0 0 {name=MR9 l=0.25u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 -200 0 0 {name=l185 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6480 -230 0 1 {name=l186 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 6480 -170 0 1 {name=l187 sig_type=std_logic lab=RAMPP}
C {lab_pin.sym} 6480 -200 0 1 {name=l188 sig_type=std_logic lab=VSSA}
T {follower, short L for low Cgs} 6420 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 0 0 0 {name=MR10 l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 0 0 0 {name=l189 sig_type=std_logic lab=GP}
C {lab_pin.sym} 6480 -30 0 1 {name=l190 sig_type=std_logic lab=RAMPP}
C {lab_pin.sym} 6480 30 0 1 {name=l191 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 6480 0 0 1 {name=l192 sig_type=std_logic lab=VSSA}
T {follower sink, set by MH1: sinks hard when RAMPP rises} 6420 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 200 0 0 {name=MR11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 200 0 0 {name=l193 sig_type=std_logic lab=NR}
C {lab_pin.sym} 6480 170 0 1 {name=l194 sig_type=std_logic lab=PF1}
C {lab_pin.sym} 6480 230 0 1 {name=l195 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 6480 200 0 1 {name=l196 sig_type=std_logic lab=VSSA}
T {C-DAC load current, half of ramp} 6420 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 400 0 0 {name=MR12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 400 0 0 {name=l197 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 6480 370 0 1 {name=l198 sig_type=std_logic lab=PFD}
C {lab_pin.sym} 6480 430 0 1 {name=l199 sig_type=std_logic lab=PF1}
C {lab_pin.sym} 6480 400 0 1 {name=l200 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 600 0 0 {name=MR13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 600 0 0 {name=l201 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 6480 570 0 1 {name=l202 sig_type=std_logic lab=RAMPP}
C {lab_pin.sym} 6480 630 0 1 {name=l203 sig_type=std_logic lab=PFD}
C {lab_pin.sym} 6480 600 0 1 {name=l204 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 800 0 0 {name=MR14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6440 800 0 0 {name=l205 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 6480 770 0 1 {name=l206 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 6480 830 0 1 {name=l207 sig_type=std_logic lab=PFD}
C {lab_pin.sym} 6480 800 0 1 {name=l208 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6720 -600 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6720 -630 0 1 {name=l209 sig_type=std_logic lab=RAMPP}
C {lab_pin.sym} 6720 -570 0 1 {name=l210 sig_type=std_logic lab=VSSA}
T {route to C-DAC} 6680 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6720 -400 0 0 {name=CWCP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6720 -430 0 1 {name=l211 sig_type=std_logic lab=CP}
C {lab_pin.sym} 6720 -370 0 1 {name=l212 sig_type=std_logic lab=VSSA}
T {rising ramp, N side} 7440 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7440 -600 0 0 {name=MQ1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -600 0 0 {name=l213 sig_type=std_logic lab=NR}
C {lab_pin.sym} 7460 -630 0 1 {name=l214 sig_type=std_logic lab=QS1}
C {lab_pin.sym} 7460 -570 0 1 {name=l215 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 7460 -600 0 1 {name=l216 sig_type=std_logic lab=VSSA}
T {feeds the PMOS diode} 7400 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7440 -400 0 0 {name=MQ2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -400 0 0 {name=l217 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 7460 -430 0 1 {name=l218 sig_type=std_logic lab=PR}
C {lab_pin.sym} 7460 -370 0 1 {name=l219 sig_type=std_logic lab=QS1}
C {lab_pin.sym} 7460 -400 0 1 {name=l220 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 -200 0 0 {name=MQ3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -200 0 0 {name=l221 sig_type=std_logic lab=PR}
C {lab_pin.sym} 7460 -170 0 1 {name=l222 sig_type=std_logic lab=PRS}
C {lab_pin.sym} 7460 -230 0 1 {name=l223 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7460 -200 0 1 {name=l224 sig_type=std_logic lab=VDDA}
T {cascoded diode} 7400 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 0 0 0 {name=MQ4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 0 0 0 {name=l225 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 7460 30 0 1 {name=l226 sig_type=std_logic lab=PR}
C {lab_pin.sym} 7460 -30 0 1 {name=l227 sig_type=std_logic lab=PRS}
C {lab_pin.sym} 7460 0 0 1 {name=l228 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 200 0 0 {name=MQ5 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 200 0 0 {name=l229 sig_type=std_logic lab=PR}
C {lab_pin.sym} 7460 230 0 1 {name=l230 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 7460 170 0 1 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7460 200 0 1 {name=l232 sig_type=std_logic lab=VDDA}
T {ramp source, 16/1 for low Vdsat} 7400 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 400 0 0 {name=MQ6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 400 0 0 {name=l233 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 7460 430 0 1 {name=l234 sig_type=std_logic lab=NSD}
C {lab_pin.sym} 7460 370 0 1 {name=l235 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 7460 400 0 1 {name=l236 sig_type=std_logic lab=VDDA}
T {cascode 4/0.5, 60 mV margin at slow_cold} 7400 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 600 0 0 {name=MQ7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 600 0 0 {name=l237 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 7460 630 0 1 {name=l238 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7460 570 0 1 {name=l239 sig_type=std_logic lab=NSD}
C {lab_pin.sym} 7460 600 0 1 {name=l240 sig_type=std_logic lab=VDDA}
T {steer into cap} 7400 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 800 0 0 {name=MQ8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 800 0 0 {name=l241 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 7460 830 0 1 {name=l242 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 7460 770 0 1 {name=l243 sig_type=std_logic lab=NSD}
C {lab_pin.sym} 7460 800 0 1 {name=l244 sig_type=std_logic lab=VDDA}
T {steer to dump} 7400 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7700 -600 0 0 {name=CRN[7:0] model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7700 -630 0 1 {name=l245 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7700 -570 0 1 {name=l246 sig_type=std_logic lab=VSSA}
T {ramp cap 8 x 74f} 7660 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 -400 0 0 {name=MQ9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7680 -400 0 0 {name=l247 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 7720 -370 0 1 {name=l248 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7720 -430 0 1 {name=l249 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 7720 -400 0 1 {name=l250 sig_type=std_logic lab=VRN}
T {reset to VRN, own n-well, 16u: CN follows VRN within 0.5 ns} 7660 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 -200 0 0 {name=MQ10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7680 -200 0 0 {name=l251 sig_type=std_logic lab=RST}
C {lab_pin.sym} 7720 -170 0 1 {name=l252 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7720 -230 0 1 {name=l253 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7720 -200 0 1 {name=l254 sig_type=std_logic lab=VRN}
T {half-size dummy} 7660 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7700 0 0 0 {name=CSN model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {lab_pin.sym} 7700 -30 0 1 {name=l255 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7700 30 0 1 {name=l256 sig_type=std_logic lab=DN}
T {pre-step} 7660 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 200 0 0 {name=MQ11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7680 200 0 0 {name=l257 sig_type=std_logic lab=ACTD}
C {lab_pin.sym} 7720 230 0 1 {name=l258 sig_type=std_logic lab=DN}
C {lab_pin.sym} 7720 170 0 1 {name=l259 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 7720 200 0 1 {name=l260 sig_type=std_logic lab=VREF}
T {step driver on VREF} 7660 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 400 0 0 {name=MQ12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7680 400 0 0 {name=l261 sig_type=std_logic lab=ACTD}
C {lab_pin.sym} 7720 370 0 1 {name=l262 sig_type=std_logic lab=DN}
C {lab_pin.sym} 7720 430 0 1 {name=l263 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 7720 400 0 1 {name=l264 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 600 0 0 {name=MQ13 l=0.25u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7680 600 0 0 {name=l265 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7720 570 0 1 {name=l266 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7720 630 0 1 {name=l267 sig_type=std_logic lab=RAMPN}
C {lab_pin.sym} 7720 600 0 1 {name=l268 sig_type=std_logic lab=VSSA}
T {follower, as MR9} 7660 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 800 0 0 {name=MQ14 l=0.25u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7680 800 0 0 {name=l269 sig_type=std_logic lab=GN}
C {lab_pin.sym} 7720 770 0 1 {name=l270 sig_type=std_logic lab=RAMPN}
C {lab_pin.sym} 7720 830 0 1 {name=l271 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 7720 800 0 1 {name=l272 sig_type=std_logic lab=VSSA}
T {follower sink, set by MH5, as MR10} 7660 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7960 -600 0 0 {name=MQ15 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7940 -600 0 0 {name=l273 sig_type=std_logic lab=PR}
C {lab_pin.sym} 7980 -570 0 1 {name=l274 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 7980 -630 0 1 {name=l275 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7980 -600 0 1 {name=l276 sig_type=std_logic lab=VDDA}
T {C-DAC load current, half of ramp} 7920 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7960 -400 0 0 {name=MQ16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7940 -400 0 0 {name=l277 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 7980 -370 0 1 {name=l278 sig_type=std_logic lab=NFD}
C {lab_pin.sym} 7980 -430 0 1 {name=l279 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 7980 -400 0 1 {name=l280 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 7960 -200 0 0 {name=MQ17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7940 -200 0 0 {name=l281 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 7980 -170 0 1 {name=l282 sig_type=std_logic lab=RAMPN}
C {lab_pin.sym} 7980 -230 0 1 {name=l283 sig_type=std_logic lab=NFD}
C {lab_pin.sym} 7980 -200 0 1 {name=l284 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 7960 0 0 0 {name=MQ18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7940 0 0 0 {name=l285 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 7980 30 0 1 {name=l286 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 7980 -30 0 1 {name=l287 sig_type=std_logic lab=NFD}
C {lab_pin.sym} 7980 0 0 1 {name=l288 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 7960 200 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 7960 170 0 1 {name=l289 sig_type=std_logic lab=RAMPN}
C {lab_pin.sym} 7960 230 0 1 {name=l290 sig_type=std_logic lab=VSSA}
T {route to C-DAC} 7920 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7960 400 0 0 {name=CWCN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7960 370 0 1 {name=l291 sig_type=std_logic lab=CN}
C {lab_pin.sym} 7960 430 0 1 {name=l292 sig_type=std_logic lab=VSSA}
T {N reset level} 8680 -720 0 0 0.4 0.4 {}
T {VRN: flipped follower, a stiff reset level for CN near 0.65 V, so the N ramp source keeps its compliance at 1.08 V. CN comes back from above at each reset: MV2 sinks that charge with loop gain.} 0 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8680 -600 0 0 {name=MV1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8660 -600 0 0 {name=l293 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 8700 -570 0 1 {name=l294 sig_type=std_logic lab=VA}
C {lab_pin.sym} 8700 -630 0 1 {name=l295 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 8700 -600 0 1 {name=l296 sig_type=std_logic lab=VRN}
T {VSG sets VRN, 16u at 20u: N stack compliance} 8640 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8680 -400 0 0 {name=MV2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8660 -400 0 0 {name=l297 sig_type=std_logic lab=VAG}
C {lab_pin.sym} 8700 -430 0 1 {name=l298 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 8700 -370 0 1 {name=l299 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 8700 -400 0 1 {name=l300 sig_type=std_logic lab=VSSA}
T {shunt} 8640 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8680 -200 0 0 {name=RV w=0.5u l=1u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8680 -230 0 1 {name=l301 sig_type=std_logic lab=VA}
C {lab_pin.sym} 8680 -170 0 1 {name=l302 sig_type=std_logic lab=VAG}
T {loop-gain break point} 8640 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8680 0 0 0 {name=MV3 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8660 0 0 0 {name=l303 sig_type=std_logic lab=NB}
C {lab_pin.sym} 8700 -30 0 1 {name=l304 sig_type=std_logic lab=VA}
C {lab_pin.sym} 8700 30 0 1 {name=l305 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 8700 0 0 1 {name=l306 sig_type=std_logic lab=VSSA}
T {20u: pulls VA down fast after a dump} 8640 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8680 200 0 0 {name=MV4 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8660 200 0 0 {name=l307 sig_type=std_logic lab=PG}
C {lab_pin.sym} 8700 230 0 1 {name=l308 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 8700 170 0 1 {name=l309 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 8700 200 0 1 {name=l310 sig_type=std_logic lab=VDDA}
T {40u: sources VRN back after an undershoot} 8640 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8680 400 0 0 {name=CVR model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 8680 370 0 1 {name=l311 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 8680 430 0 1 {name=l312 sig_type=std_logic lab=VSSA}
T {dominant pole, 4.1 pF: the reset dump moves VRN half as far; 49.7 degrees at tt} 8640 325 0 0 0.2 0.2 {}
T {phase logic} 9920 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9920 -600 0 0 {name=ML1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9900 -600 0 0 {name=l313 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 9940 -570 0 1 {name=l314 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 9940 -630 0 1 {name=l315 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 9940 -600 0 1 {name=l316 sig_type=std_logic lab=VDDA}
T {rest from PRE's fall: the caps reset with the end of the conversion, 1.4 ns before RUN falls (ML2 held on)} 9880 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9920 -400 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9900 -400 0 0 {name=l317 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 9940 -370 0 1 {name=l318 sig_type=std_logic lab=RST}
C {lab_pin.sym} 9940 -430 0 1 {name=l319 sig_type=std_logic lab=NO1}
C {lab_pin.sym} 9940 -400 0 1 {name=l320 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 9920 -200 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9900 -200 0 0 {name=l321 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 9940 -230 0 1 {name=l322 sig_type=std_logic lab=RST}
C {lab_pin.sym} 9940 -170 0 1 {name=l323 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 9940 -200 0 1 {name=l324 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 9920 200 0 0 {name=ML5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9900 200 0 0 {name=l329 sig_type=std_logic lab=RST}
C {lab_pin.sym} 9940 230 0 1 {name=l330 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 9940 170 0 1 {name=l331 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 9940 200 0 1 {name=l332 sig_type=std_logic lab=VDDA}
T {drives reset gates} 9880 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9920 400 0 0 {name=ML6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9900 400 0 0 {name=l333 sig_type=std_logic lab=RST}
C {lab_pin.sym} 9940 370 0 1 {name=l334 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 9940 430 0 1 {name=l335 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 9940 400 0 1 {name=l336 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 9920 600 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9900 600 0 0 {name=l337 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 9940 630 0 1 {name=l338 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 9940 570 0 1 {name=l339 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 9940 600 0 1 {name=l340 sig_type=std_logic lab=VDDA}
T {step after reset opens} 9880 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9920 800 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9900 800 0 0 {name=l341 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 9940 770 0 1 {name=l342 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 9940 830 0 1 {name=l343 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 9940 800 0 1 {name=l344 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 10180 -600 0 0 {name=ML9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10160 -600 0 0 {name=l345 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 10200 -570 0 1 {name=l346 sig_type=std_logic lab=ACTD}
C {lab_pin.sym} 10200 -630 0 1 {name=l347 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 10200 -600 0 1 {name=l348 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10180 -400 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10160 -400 0 0 {name=l349 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 10200 -430 0 1 {name=l350 sig_type=std_logic lab=ACTD}
C {lab_pin.sym} 10200 -370 0 1 {name=l351 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 10200 -400 0 1 {name=l352 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 10180 -200 0 0 {name=ML11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10160 -200 0 0 {name=l353 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 10200 -170 0 1 {name=l354 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 10200 -230 0 1 {name=l355 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 10200 -200 0 1 {name=l356 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10180 0 0 0 {name=ML12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10160 0 0 0 {name=l357 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 10200 -30 0 1 {name=l358 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 10200 30 0 1 {name=l359 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 10200 0 0 1 {name=l360 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 10180 200 0 0 {name=ML13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10160 200 0 0 {name=l361 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 10200 230 0 1 {name=l362 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 10200 170 0 1 {name=l363 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 10200 200 0 1 {name=l364 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10180 400 0 0 {name=ML14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10160 400 0 0 {name=l365 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 10200 370 0 1 {name=l366 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 10200 430 0 1 {name=l367 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 10200 400 0 1 {name=l368 sig_type=std_logic lab=VSSA}
T {base 78 percent: master L and finger, tracks MP0 over process} 4920 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -600 0 0 {name=MT0 l=2u w=9.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -600 0 0 {name=l369 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 -570 0 1 {name=l370 sig_type=std_logic lab=TS}
C {lab_pin.sym} 4980 -630 0 1 {name=l371 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 -600 0 1 {name=l372 sig_type=std_logic lab=VDDA}
T {bit 0: 1 unit, 1 percent} 4920 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -400 0 0 {name=MU0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -400 0 0 {name=l373 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 -370 0 1 {name=l374 sig_type=std_logic lab=TD[0]}
C {lab_pin.sym} 4980 -430 0 1 {name=l375 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 -400 0 1 {name=l376 sig_type=std_logic lab=VDDA}
T {bit 1: 2 units, 2 percent} 4920 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -200 0 0 {name=MU1[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 -200 0 0 {name=l377 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 -170 0 1 {name=l378 sig_type=std_logic lab=TD[1]}
C {lab_pin.sym} 4980 -230 0 1 {name=l379 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 -200 0 1 {name=l380 sig_type=std_logic lab=VDDA}
T {bit 2: 4 units, 4 percent} 4920 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 0 0 0 {name=MU2[3:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 0 0 0 {name=l381 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 30 0 1 {name=l382 sig_type=std_logic lab=TD[2]}
C {lab_pin.sym} 4980 -30 0 1 {name=l383 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 0 0 1 {name=l384 sig_type=std_logic lab=VDDA}
T {bit 3: 8 units, 8 percent} 4920 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 200 0 0 {name=MU3[7:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 200 0 0 {name=l385 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 230 0 1 {name=l386 sig_type=std_logic lab=TD[3]}
C {lab_pin.sym} 4980 170 0 1 {name=l387 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 200 0 1 {name=l388 sig_type=std_logic lab=VDDA}
T {bit 4: 16 units, 16 percent} 4920 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 400 0 0 {name=MU4[15:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 400 0 0 {name=l389 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 430 0 1 {name=l390 sig_type=std_logic lab=TD[4]}
C {lab_pin.sym} 4980 370 0 1 {name=l391 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 400 0 1 {name=l392 sig_type=std_logic lab=VDDA}
T {bit 5: 32 units, 32 percent} 4920 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 600 0 0 {name=MU5[31:0] l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 600 0 0 {name=l393 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4980 630 0 1 {name=l394 sig_type=std_logic lab=TD[5]}
C {lab_pin.sym} 4980 570 0 1 {name=l395 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4980 600 0 1 {name=l396 sig_type=std_logic lab=VDDA}
T {trim switches, a few mV at 32 units} 4920 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 800 0 0 {name=MTS[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 800 0 0 {name=l397 sig_type=std_logic lab=TRIMB[5:0]}
C {lab_pin.sym} 4980 830 0 1 {name=l398 sig_type=std_logic lab=TS}
C {lab_pin.sym} 4980 770 0 1 {name=l399 sig_type=std_logic lab=TD[5:0]}
C {lab_pin.sym} 4980 800 0 1 {name=l400 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 200 0 0 {name=MT12[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 200 0 0 {name=l401 sig_type=std_logic lab=TRIM[5:0]}
C {lab_pin.sym} 5240 170 0 1 {name=l402 sig_type=std_logic lab=TRIMB[5:0]}
C {lab_pin.sym} 5240 230 0 1 {name=l403 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5240 200 0 1 {name=l404 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 400 0 0 {name=MT13[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5200 400 0 0 {name=l405 sig_type=std_logic lab=TRIM[5:0]}
C {lab_pin.sym} 5240 430 0 1 {name=l406 sig_type=std_logic lab=TRIMB[5:0]}
C {lab_pin.sym} 5240 370 0 1 {name=l407 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5240 400 0 1 {name=l408 sig_type=std_logic lab=VDDA}
T {ramp reference 6.5u at code 22} 5180 -275 0 0 0.2 0.2 {}
T {follower sinks} 11160 -720 0 0 0.4 0.4 {}
T {sense: one follower finger, drain level with the follower's} 11120 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11160 -600 0 0 {name=MH1 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11140 -600 0 0 {name=l409 sig_type=std_logic lab=CP}
C {lab_pin.sym} 11180 -630 0 1 {name=l410 sig_type=std_logic lab=XP}
C {lab_pin.sym} 11180 -570 0 1 {name=l411 sig_type=std_logic lab=RAMPP}
C {lab_pin.sym} 11180 -600 0 1 {name=l412 sig_type=std_logic lab=VSSA}
T {2.9u from PG} 11120 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11160 -400 0 0 {name=MH2 l=2u w=5.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11140 -400 0 0 {name=l413 sig_type=std_logic lab=PG}
C {lab_pin.sym} 11180 -370 0 1 {name=l414 sig_type=std_logic lab=XP}
C {lab_pin.sym} 11180 -430 0 1 {name=l415 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 11180 -400 0 1 {name=l416 sig_type=std_logic lab=VDDA}
T {level shift: the sense drain sits one VGS above the sink's gate} 11120 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11160 -200 0 0 {name=MH3 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11140 -200 0 0 {name=l417 sig_type=std_logic lab=XP}
C {lab_pin.sym} 11180 -230 0 1 {name=l418 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 11180 -170 0 1 {name=l419 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 11180 -200 0 1 {name=l420 sig_type=std_logic lab=VSSA}
T {shift bias 10u} 11120 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11160 0 0 0 {name=MH4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11140 0 0 0 {name=l421 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 11180 -30 0 1 {name=l422 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 11180 30 0 1 {name=l423 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 11180 0 0 1 {name=l424 sig_type=std_logic lab=VSSA}
T {lead: couples a kick straight to the sense drain} 11120 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 11160 200 0 0 {name=CFP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 11160 170 0 1 {name=l425 sig_type=std_logic lab=RAMPP}
C {lab_pin.sym} 11160 230 0 1 {name=l426 sig_type=std_logic lab=XP}
T {sense: one follower finger, drain level with the follower's} 11380 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11420 -600 0 0 {name=MH5 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11400 -600 0 0 {name=l427 sig_type=std_logic lab=CN}
C {lab_pin.sym} 11440 -630 0 1 {name=l428 sig_type=std_logic lab=XN}
C {lab_pin.sym} 11440 -570 0 1 {name=l429 sig_type=std_logic lab=RAMPN}
C {lab_pin.sym} 11440 -600 0 1 {name=l430 sig_type=std_logic lab=VSSA}
T {2.9u from PG} 11380 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11420 -400 0 0 {name=MH6 l=2u w=5.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11400 -400 0 0 {name=l431 sig_type=std_logic lab=PG}
C {lab_pin.sym} 11440 -370 0 1 {name=l432 sig_type=std_logic lab=XN}
C {lab_pin.sym} 11440 -430 0 1 {name=l433 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 11440 -400 0 1 {name=l434 sig_type=std_logic lab=VDDA}
T {level shift: the sense drain sits one VGS above the sink's gate} 11380 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11420 -200 0 0 {name=MH7 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11400 -200 0 0 {name=l435 sig_type=std_logic lab=XN}
C {lab_pin.sym} 11440 -230 0 1 {name=l436 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 11440 -170 0 1 {name=l437 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 11440 -200 0 1 {name=l438 sig_type=std_logic lab=VSSA}
T {shift bias 10u} 11380 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11420 0 0 0 {name=MH8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11400 0 0 0 {name=l439 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 11440 -30 0 1 {name=l440 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 11440 30 0 1 {name=l441 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 11440 0 0 1 {name=l442 sig_type=std_logic lab=VSSA}
T {lead: couples a kick straight to the sense drain} 11380 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 11420 200 0 0 {name=CFN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 11420 170 0 1 {name=l443 sig_type=std_logic lab=RAMPN}
C {lab_pin.sym} 11420 230 0 1 {name=l444 sig_type=std_logic lab=XN}
T {NB to the shift sinks through 50k, 1 pF: the G nodes' swing stays off NB} 11640 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11680 -600 0 0 {name=RNF w=0.5u l=100u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11680 -630 0 1 {name=l445 sig_type=std_logic lab=NB}
C {lab_pin.sym} 11680 -570 0 1 {name=l446 sig_type=std_logic lab=NBF}
C {sg13g2_pr/cap_cmim.sym} 11680 -400 0 0 {name=CNF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 11680 -430 0 1 {name=l447 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 11680 -370 0 1 {name=l448 sig_type=std_logic lab=VSSA}
T {N reset balance} 12400 -720 0 0 0.4 0.4 {}
T {CD: a copy of the N ramp cap discharged in RUN by a copy of the P ramp current, then reset to VRN with CN: it takes back from VRN the charge that CN's reset dumps on it, so VRN does not step at the end of each conversion (it stood 4 to 5 mV high when SAMPLE fell at slow_cold)} 0 -980 0 0 0.25 0.25 {}
T {ramp current copy, as MR1} 12360 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12400 -600 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12380 -600 0 0 {name=l449 sig_type=std_logic lab=NR}
C {lab_pin.sym} 12420 -630 0 1 {name=l450 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 12420 -570 0 1 {name=l451 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 12420 -600 0 1 {name=l452 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 12400 -400 0 0 {name=MD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12380 -400 0 0 {name=l453 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 12420 -430 0 1 {name=l454 sig_type=std_logic lab=DSD}
C {lab_pin.sym} 12420 -370 0 1 {name=l455 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 12420 -400 0 1 {name=l456 sig_type=std_logic lab=VSSA}
T {steer out of CD in RUN} 12360 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12400 -200 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12380 -200 0 0 {name=l457 sig_type=std_logic lab=RUND}
C {lab_pin.sym} 12420 -230 0 1 {name=l458 sig_type=std_logic lab=CD}
C {lab_pin.sym} 12420 -170 0 1 {name=l459 sig_type=std_logic lab=DSD}
C {lab_pin.sym} 12420 -200 0 1 {name=l460 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 12400 0 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 12380 0 0 0 {name=l461 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 12420 -30 0 1 {name=l462 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 12420 30 0 1 {name=l463 sig_type=std_logic lab=DSD}
C {lab_pin.sym} 12420 0 0 1 {name=l464 sig_type=std_logic lab=VSSA}
T {8 x 74f, as CRN} 12360 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 12400 200 0 0 {name=CRD[7:0] model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 12400 170 0 1 {name=l465 sig_type=std_logic lab=CD}
C {lab_pin.sym} 12400 230 0 1 {name=l466 sig_type=std_logic lab=VSSA}
T {reset to VRN with CN, as MQ9 and MQ10} 12360 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 12400 400 0 0 {name=MD5 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12380 400 0 0 {name=l467 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 12420 430 0 1 {name=l468 sig_type=std_logic lab=CD}
C {lab_pin.sym} 12420 370 0 1 {name=l469 sig_type=std_logic lab=VRN}
C {lab_pin.sym} 12420 400 0 1 {name=l470 sig_type=std_logic lab=VRN}
C {sg13g2_pr/sg13_lv_pmos.sym} 12400 600 0 0 {name=MD6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 12380 600 0 0 {name=l471 sig_type=std_logic lab=RST}
C {lab_pin.sym} 12420 630 0 1 {name=l472 sig_type=std_logic lab=CD}
C {lab_pin.sym} 12420 570 0 1 {name=l473 sig_type=std_logic lab=CD}
C {lab_pin.sym} 12420 600 0 1 {name=l474 sig_type=std_logic lab=VRN}
C {sg13g2_pr/cap_cpara.sym} 12400 800 0 0 {name=CWCD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 12400 770 0 1 {name=l475 sig_type=std_logic lab=CD}
C {lab_pin.sym} 12400 830 0 1 {name=l476 sig_type=std_logic lab=VSSA}
T {loop-gain break point} 11900 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11940 -400 0 0 {name=RGP w=0.5u l=1u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11940 -430 0 1 {name=l477 sig_type=std_logic lab=GPS}
C {lab_pin.sym} 11940 -370 0 1 {name=l478 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} 11940 -200 0 0 {name=RGN w=0.5u l=1u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11940 -230 0 1 {name=l479 sig_type=std_logic lab=GNS}
C {lab_pin.sym} 11940 -170 0 1 {name=l480 sig_type=std_logic lab=GN}
