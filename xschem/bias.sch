v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Outputs, 10 uA each: isnk_* NMOS cascode sinks (left), isrc_* PMOS cascode sources (right)} 0 1380 0 0 0.3 0.3 {}
T {bias: rppd-referenced constant-gm (beta multiplier) current reference with start-up; self-biased wide-swing cascode mirrors; five 10 uA sinks (isnk_*) and two 10 uA sources (isrc_*). Core 2 x 5 uA, masters 2 x 5 uA, start-up pull-up 0.09..0.22 uA.} -200 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -220 0 0 {name=p3 lab=isnk_pa}
C {opin.sym} -400 -140 0 0 {name=p5 lab=isrc_pa}
C {opin.sym} -400 -100 0 0 {name=p6 lab=isnk_rep}
C {opin.sym} -400 -60 0 0 {name=p7 lab=isnk_op1}
C {opin.sym} -400 -20 0 0 {name=p8 lab=isnk_op2}
C {opin.sym} -400 20 0 0 {name=p9 lab=isnk_out}
C {opin.sym} -400 60 0 0 {name=p10 lab=isrc_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=8u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP1: w=8u l=4u ng=2: core mirror to MN1; L=4u for 0.15 %/100 mV of VSD and sigma(VT) 0.4 mV; VSG 0.54..0.64 V} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP2 w=8u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=p}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=p}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {MP2: w=8u l=4u ng=2: diode of the core mirror, same as MP1 (1:1)} 770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l10 lab=p}
T {CP: 0.5 pF: holds the PMOS gate line p to VDD at supply steps and filters it} 1470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 w=20u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VSS}
T {MN1: w=20u l=2u ng=4 (5u fingers): unit device of the pair, weak/moderate inversion at 5 uA so I ~ n*UT*ln(4)/R1} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MN2 w=80u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 680 600 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 720 630 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 720 600 0 1 {name=l18 lab=VSS}
T {MN2: w=80u l=2u ng=16: K = 4 units of MN1 (same fingers); dVGS = I*R1 = 49 mV at tt} 770 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNC2 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l19 lab=p}
C {lab_pin.sym} 680 300 0 0 {name=l20 lab=vcn}
C {lab_pin.sym} 720 330 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 720 300 0 1 {name=l22 lab=VSS}
T {MNC2: w=32u l=2u ng=4: cascode of MN2; LV NMOS DIBL moved I by 2.3 % per 50 mV of VDD without it, 0.2 % with; twice the width of the first cut so that its lower VGS makes up for vcn, 15..38 mV lower since RCN was cut: MN2's VDS, and so the outputs, stay within 0.8 % of before at all eight corners} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=R1 w=1e-6 l=37.7e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l23 lab=nr}
C {lab_pin.sym} 700 930 0 1 {name=l24 lab=VSS}
T {R1: rppd 1u x 37.7u (9.8 kOhm): sets 5 uA per core branch, 10.0 uA at the outputs at tt} 770 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS3 w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=s}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=VDD}
T {MS3: w=0.15u l=40u: always-on pull-up of s, 0.09..0.22 uA over corners; the only start-up current left once running} 2170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CS w=6e-6 l=6e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2800 30 0 1 {name=l30 lab=s}
T {CS: 55 fF: lifts s with a fast supply ramp, before MS3 can} 2870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MS1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l31 lab=p}
C {lab_pin.sym} 2080 300 0 0 {name=l32 lab=s}
C {lab_pin.sym} 2120 330 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 2120 300 0 1 {name=l34 lab=VSS}
T {MS1: w=4u l=1u: injects from p into n1 while s is high; VGS = s - n1 < 0 once running (under 0.5 nA)} 2170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l35 lab=s}
C {lab_pin.sym} 2080 600 0 0 {name=l36 lab=n1}
C {lab_pin.sym} 2120 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l38 lab=VSS}
T {MS2: w=2u l=2u: 1/10 of MN1 at the same L, so s falls to 11..35 mV once running; at l=1u it was weaker at cold and left MS1 on} 2170 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MP3 w=8u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l40 lab=p}
C {lab_pin.sym} 3520 30 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 3520 0 0 1 {name=l42 lab=VDD}
T {MP3: w=8u l=4u ng=2: copy of the core current (5 uA) into the NMOS master} 3570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 300 0 0 {name=RCN w=0.5e-6 l=17e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 1 {name=l43 lab=vcn}
C {lab_pin.sym} 3500 330 0 1 {name=l44 lab=nb}
T {RCN: rppd 0.5u x 17u (~9 kOhm): I*RCN 33..60 mV (slow_cold..fast_hot); MNCM's VDS = VGS(MNCM) - I*RCN must lie between Vdsat(MNCM) and VGS(MNBM) - Vdsat(MNBM), a window only 12..21 mV wide at ff 85 C; at 58u (0.11..0.20 V) MNCM was 110 mV into triode at fast_hot. Least: MNCM 2.9 mV (ff_slowpass), MNBM 5.9 mV (slow_cold)} 3570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MNCM w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 3480 600 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 3520 630 0 1 {name=l47 lab=xm}
C {lab_pin.sym} 3520 600 0 1 {name=l48 lab=VSS}
T {MNCM: w=16u l=2u ng=2: master cascode, unit of the output cascodes; weak inversion at every corner (Vdsat 4-5 Ut), VGS 0.21..0.32 V} 3570 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MNBM w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l49 lab=xm}
C {lab_pin.sym} 3480 900 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 3520 930 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3520 900 0 1 {name=l52 lab=VSS}
T {MNBM: w=2u l=4u ng=1: master mirror unit, W/L 0.5: VGS - Vdsat 172 mV at fast_hot (134 at W/L 1) clears MNCM's weak-inversion Vdsat (4-5 Ut, 0.15 V at 85 C); Vdsat 0.18..0.31 V, so the sinks stay within 1 % from 0.37 V (at W/L 0.4 they did not); sigma(VT) ~1.4 mV (scaled from the first cut's 1 mV at twice the area)} 3570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 900 0 0 {name=CN w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 4200 870 0 1 {name=l53 lab=nb}
C {lab_pin.sym} 4200 930 0 1 {name=l54 lab=VSS}
T {CN: 0.5 pF: holds the NMOS gate line nb to VSS} 4270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 600 0 0 {name=MNCS w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 570 0 1 {name=l55 lab=vcp}
C {lab_pin.sym} 4880 600 0 0 {name=l56 lab=vcn}
C {lab_pin.sym} 4920 630 0 1 {name=l57 lab=xs}
C {lab_pin.sym} 4920 600 0 1 {name=l58 lab=VSS}
T {MNCS: w=16u l=2u ng=2: cascode of the 5 uA copy that feeds the PMOS master, as MNCM} 4970 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 900 0 0 {name=MNBS w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 870 0 1 {name=l59 lab=xs}
C {lab_pin.sym} 4880 900 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 4920 930 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 4920 900 0 1 {name=l62 lab=VSS}
T {MNBS: w=2u l=4u ng=1: 5 uA copy of MNBM at the same VDS} 4970 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 300 0 0 {name=RCP w=0.5e-6 l=34e-6 model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 270 0 1 {name=l63 lab=pb}
C {lab_pin.sym} 4900 330 0 1 {name=l64 lab=vcp}
T {RCP: rppd 0.5u x 34u (~18 kOhm): I*RCP 65..119 mV; with MPCM's low VSG, MPBM keeps 19 mV over its Vdsat at slow_cold while MNCS keeps 39 mV at ss_hot (VDD 1.14 V); at 48u with the narrow MPCM, MPBM was 4 mV into triode at slow_cold} 4970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MPBM w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 5580 0 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 5620 30 0 1 {name=l67 lab=yp}
C {lab_pin.sym} 5620 0 0 1 {name=l68 lab=VDD}
T {MPBM: w=16u l=4u ng=2 (8u fingers): PMOS master unit; W/L 4 keeps VSG low enough for the cascode copy under it} 5670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 300 0 0 {name=MPCM w=64u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l69 lab=yp}
C {lab_pin.sym} 5580 300 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 5620 330 0 1 {name=l71 lab=pb}
C {lab_pin.sym} 5620 300 0 1 {name=l72 lab=VDD}
T {MPCM: w=64u l=1u ng=8: PMOS master cascode, four times the first cut's width: VSG 49..80 mV lower, which MPBM's VSD gains without a larger RCP (a larger RCP put MNCS in triode at ss_hot); MPCM itself keeps 65 mV at ff_slowpass} 5670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6300 300 0 0 {name=CPB w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 6300 270 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 6300 330 0 1 {name=l74 lab=pb}
T {CPB: 0.5 pF: holds the PMOS gate line pb to VDD} 6370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MB1 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l75 lab=x1}
C {lab_pin.sym} -20 1800 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 20 1830 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l78 lab=VSS}
T {MB1: w=4u l=4u ng=2: 2 units of MNBM -> 10 uA} 70 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MC1 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l79 lab=isnk_pa}
C {lab_pin.sym} -20 1500 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 20 1530 0 1 {name=l81 lab=x1}
C {lab_pin.sym} 20 1500 0 1 {name=l82 lab=VSS}
T {MC1: w=32u l=2u ng=4: 2 units of MNCM; within 1 % from 0.37 V up (-0.92 % at fast_hot, the worst of eight corners), Rout 6.3..12.9 MOhm} 70 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MB3 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l91 lab=x3}
C {lab_pin.sym} 1380 1800 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 1420 1830 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1420 1800 0 1 {name=l94 lab=VSS}
T {MB3: as MB1} 1470 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MC3 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l95 lab=isnk_rep}
C {lab_pin.sym} 1380 1500 0 0 {name=l96 lab=vcn}
C {lab_pin.sym} 1420 1530 0 1 {name=l97 lab=x3}
C {lab_pin.sym} 1420 1500 0 1 {name=l98 lab=VSS}
T {MC3: as MC1} 1470 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MB4 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l99 lab=x4}
C {lab_pin.sym} 2080 1800 0 0 {name=l100 lab=nb}
C {lab_pin.sym} 2120 1830 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l102 lab=VSS}
T {MB4: as MB1} 2170 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MC4 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l103 lab=isnk_op1}
C {lab_pin.sym} 2080 1500 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 2120 1530 0 1 {name=l105 lab=x4}
C {lab_pin.sym} 2120 1500 0 1 {name=l106 lab=VSS}
T {MC4: as MC1} 2170 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MB5 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l107 lab=x5}
C {lab_pin.sym} 2780 1800 0 0 {name=l108 lab=nb}
C {lab_pin.sym} 2820 1830 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l110 lab=VSS}
T {MB5: as MB1} 2870 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MC5 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l111 lab=isnk_op2}
C {lab_pin.sym} 2780 1500 0 0 {name=l112 lab=vcn}
C {lab_pin.sym} 2820 1530 0 1 {name=l113 lab=x5}
C {lab_pin.sym} 2820 1500 0 1 {name=l114 lab=VSS}
T {MC5: as MC1} 2870 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1800 0 0 {name=MB6 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l115 lab=x6}
C {lab_pin.sym} 3480 1800 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 3520 1830 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3520 1800 0 1 {name=l118 lab=VSS}
T {MB6: as MB1} 3570 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1500 0 0 {name=MC6 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l119 lab=isnk_out}
C {lab_pin.sym} 3480 1500 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 3520 1530 0 1 {name=l121 lab=x6}
C {lab_pin.sym} 3520 1500 0 1 {name=l122 lab=VSS}
T {MC6: as MC1} 3570 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1500 0 0 {name=MPB1 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1470 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 4880 1500 0 0 {name=l124 lab=pb}
C {lab_pin.sym} 4920 1530 0 1 {name=l125 lab=y1}
C {lab_pin.sym} 4920 1500 0 1 {name=l126 lab=VDD}
T {MPB1: w=32u l=4u ng=4: 2 units of MPBM -> 10 uA} 4970 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1800 0 0 {name=MPC1 w=128u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1770 0 1 {name=l127 lab=y1}
C {lab_pin.sym} 4880 1800 0 0 {name=l128 lab=vcp}
C {lab_pin.sym} 4920 1830 0 1 {name=l129 lab=isrc_pa}
C {lab_pin.sym} 4920 1800 0 1 {name=l130 lab=VDD}
T {MPC1: w=128u l=1u ng=16: 2 units of MPCM; within 1 % up to VDD - 0.30 V (-0.46 % at fast_hot, the worst of eight corners), Rout 96..186 MOhm} 4970 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1500 0 0 {name=MPB2 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1470 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 5580 1500 0 0 {name=l132 lab=pb}
C {lab_pin.sym} 5620 1530 0 1 {name=l133 lab=y2}
C {lab_pin.sym} 5620 1500 0 1 {name=l134 lab=VDD}
T {MPB2: as MPB1} 5670 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1800 0 0 {name=MPC2 w=128u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1770 0 1 {name=l135 lab=y2}
C {lab_pin.sym} 5580 1800 0 0 {name=l136 lab=vcp}
C {lab_pin.sym} 5620 1830 0 1 {name=l137 lab=isrc_out}
C {lab_pin.sym} 5620 1800 0 1 {name=l138 lab=VDD}
T {MPC2: as MPC1} 5670 1740 0 0 0.2 0.2 {}
T {Design failures of the cascode masters (margin bench, bias bench; cause, fix): 1. MNCM 110 mV into triode at fast_hot: I*RCN is PTAT while VGS(MNCM) falls with heat, and with MNBM at W/L 1 the window VGS(MNBM) - Vdsat(MNBM) - Vdsat(MNCM) was -19 mV at fast_hot, so no RCN could fix it; fix: MNBM W/L 0.5 and RCN 58u -> 17u. 2. MNBM at W/L 0.4 (l=5u) gave a wider window but 90 mV more Vdsat in the sinks: isnk 1.5 % low at 0.37 V and MC1 15 mV into triode at ss_hot; fix: W/L 0.5. 3. The smaller RCN lowered vcn and MN2's VDS with it: outputs -1.8 % at fast_hot, -2.2 % at ff_slowpass; fix: MNC2 twice as wide. 4. RCP 56u for MPBM at slow_cold put MNCS 60 mV into triode at ss_hot; fix: MPCM four times wider and RCP 34u.} -200 2100 0 0 0.3 0.3 {}
