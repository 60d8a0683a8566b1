v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
T {PMOS mirror unit: one finger 24u/0.5u = 5 uA; MB:MT:M7:MBP = 2:32:60:1 fingers} -400 -130 0 0 0.2 0.2 {}
T {opamp: two-stage Miller op-amp of both shaper stages; IB: 10 uA sunk by the bias block. Bench: benches/blocks/opamp.sp} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=0.5u w=48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MB 2 units: diode at IB, 10 uA; 0.1 uA/sq, weak inversion, so its copies have Vdsat 0.10-0.14 V} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MT l=0.5u w=768u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l7 lab=VBT}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {MT 32 units: tail 160 uA; Vdsat 0.10 V at ss -20 C; VSD 0.17-0.19 V there with the inputs at VREF or VREF2 (func bench)} 990 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.5u w=1440u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VDD}
T {M7 60 units: 300 uA second-stage source; Vdsat 0.10-0.14 V, so OUT reaches VDD - 0.2 V} 1890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RT w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=IB}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=VBT}
T {RT 52 kOhm: isolates the tail gate from IB, which the gate-drain capacitance of M7 drags with OUT} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l19 lab=VBT}
C {lab_pin.sym} 900 330 0 1 {name=l20 lab=VDD}
T {CT 1.95 pF: holds the tail gate above 1 MHz; without RT, CT the tail followed OUT, INN showed negative conductance} 990 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M1 l=1u w=360u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 680 0 1 {name=l28 lab=D1}
C {lab_pin.sym} -20 650 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 20 650 0 1 {name=l30 lab=TAIL}
T {M1 45 x 8u/1u, INN side, own n-well at TAIL: weak inversion; VSG 0.34 V at ff 85 C (at 1440u/0.5u it was 0.24 V and left no room for D1), 0.45 V at ss -20 C; 2.2/sqrt(360) = 0.12 mV} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 650 0 0 {name=M2 l=1u w=360u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1820 680 0 1 {name=l32 lab=X}
C {lab_pin.sym} 1780 650 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 1820 650 0 1 {name=l34 lab=TAIL}
T {M2: as M1, own n-well at TAIL; drain at X} 1890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M3C l=0.5u w=140u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l35 lab=D1}
C {lab_pin.sym} 20 1030 0 1 {name=l36 lab=A3}
C {lab_pin.sym} -20 1000 0 0 {name=l37 lab=D1}
C {lab_pin.sym} 20 1000 0 1 {name=l38 lab=VSS}
T {M3C 140u/0.5u, gate at D1: VDS = its own VGS (0.23 V at ff 85 C, 0.37 V at ss -20 C) against a weak-inversion Vdsat of 0.14 / 0.10 V; the width sets A3 = D1 - VGS between M3's Vdsat and X - Vdsat(M4C)} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M4C l=0.5u w=140u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l39 lab=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l40 lab=A4}
C {lab_pin.sym} 1780 1000 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 1820 1000 0 1 {name=l42 lab=VSS}
T {M4C: as M3C, gate at D1, which sits at VGS(M3) + VGS(MLS) and so tracks X = VGS(M6); lifts the first-stage output resistance (the LV NMOS alone has VA near 3 V)} 1890 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=M3 l=1u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l43 lab=A3}
C {lab_pin.sym} 20 1380 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -20 1350 0 0 {name=l45 lab=G3}
C {lab_pin.sym} 20 1350 0 1 {name=l46 lab=VSS}
T {M3 120u/1u, gate at G3: long for matching and 1/f noise (3.9/sqrt(120) x gm3/gm1 = 0.3 mV; a 0.13 um mirror, whose VGS alone fits the stack, gave 22 mV sigma at OUT); Vdsat 0.16 V at ff 85 C} 90 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1350 0 0 {name=M4 l=1u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l47 lab=A4}
C {lab_pin.sym} 1820 1380 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1780 1350 0 0 {name=l49 lab=G3}
C {lab_pin.sym} 1820 1350 0 1 {name=l50 lab=VSS}
T {M4: as M3} 1890 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=M6 l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 2720 1030 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2680 1000 0 0 {name=l53 lab=X}
C {lab_pin.sym} 2720 1000 0 1 {name=l54 lab=VSS}
T {M6 60u/0.13u at 300 uA: short L raises VGS, so X rests at 0.40-0.43 V at ff 85 C (0.54 V at ss -20 C), above A4 + Vdsat(M4C); at 80u X sat at 0.38 V in the biquad and its M4C was 12 mV into triode} 2790 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 650 0 0 {name=RZ w=1e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 620 0 1 {name=l55 lab=X}
C {lab_pin.sym} 2700 680 0 1 {name=l56 lab=Z}
T {RZ 1.2 kOhm (1/gm6 is 170-205 Ohm): the Miller zero in the left half plane near 140 MHz, whose lead damps stage 1's loop; at 716 Ohm a 0.2 % lobe remained at ss, 1.14 V, -20 C with fast passives} 2790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1350 0 0 {name=CC model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1320 0 1 {name=l57 lab=Z}
C {lab_pin.sym} 2700 1380 0 1 {name=l58 lab=OUT}
T {CC 1.10 pF: GBW 175 MHz at tt, sized for the uses' feedback factors (0.075 in stage 1, 0.25 in the biquad), not for unity gain. At 1.64 pF stage 1's loop was underdamped and left a lobe past the pulse's baseline; at 0.82 pF a full-scale edge pulled X under M4C's saturation at ff, 1.14 V, 85 C} 2790 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 650 0 0 {name=MLS l=1u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 620 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3580 650 0 0 {name=l60 lab=D1}
C {lab_pin.sym} 3620 680 0 1 {name=l61 lab=G3}
C {lab_pin.sym} 3620 650 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MLX l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l63 lab=G3}
C {lab_pin.sym} 3580 1000 0 0 {name=l64 lab=NB}
C {lab_pin.sym} 3620 1030 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3620 1000 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MBP l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l68 lab=IB}
C {lab_pin.sym} 3620 30 0 1 {name=l69 lab=NB}
C {lab_pin.sym} 3620 0 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1350 0 0 {name=MBN l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1320 0 1 {name=l71 lab=NB}
C {lab_pin.sym} 3580 1350 0 0 {name=l72 lab=NB}
C {lab_pin.sym} 3620 1380 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 3620 1350 0 1 {name=l74 lab=VSS}
T {MLS 30u/1u, VDD to G3, gate at D1: level shift of the mirror. D1 = VGS(M3) + VGS(MLS), 0.45 V at ff 85 C and 0.69 V at ss -20 C, so the M3/M3C stack has room above M3's low-threshold 0.16-0.33 V VGS; with D1 = VGS(M3) (a diode) M3 and M3C cannot both be saturated at ff 85 C} 3690 630 0 0 0.2 0.2 {}
T {MLX 64u/2u: 20 uA sink of G3 (4 x MBN); weak inversion, Vdsat 0.15 V under G3's 0.22 V at ff 85 C} 3690 980 0 0 0.2 0.2 {}
T {MBP 1 unit: 5 uA into MBN} 3690 -20 0 0 0.2 0.2 {}
T {MBN 16u/2u: diode of the 5 uA line for MLX} 3690 1330 0 0 0.2 0.2 {}
