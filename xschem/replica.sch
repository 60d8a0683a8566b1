v {xschem version=3.4.5 file_version=1.2
* groupstrip replica: makes VREF, a copy of IN's DC level, and VG, the gate of every
* feedback and compensation FET unit.
* VREF: the preamp scaled 1:25 (input device, source, regulated cascode and cascoded sink
* at the same current densities, so X sits where the preamp's X does) with its output tied
* to its input, as the preamp's is through Rf.
* VG: five FET units in parallel between VREF and B carry 0.25 uA; RREF (150 kOhm) between
* VREF and A carries the same 0.25 uA; a two-stage Miller amplifier (NMOS pair, PMOS mirror,
* PMOS second stage into vgc) holds B at A within 0.5 mV, so one unit is 5 x RREF at the
* replica's drain voltage. A and B are ports so that a bench can read the servo's error.
* A PMOS follower (0.2 mA) drives the VG line so that the charge that PA couples into the
* units' gates returns within the pulse.
* ISNK: the bias block sinks 10 uA from this diode line.
}
G {}
K {}
V {}
S {}
E {}
T {groupstrip replica (first cut): VREF and VG} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p2 lab=VSS}
C {opin.sym} 0 -60 0 0 {name=p3 lab=VREF}
C {opin.sym} 200 -120 0 0 {name=p4 lab=VG}
C {iopin.sym} 200 -90 0 0 {name=p5 lab=VBP}
C {iopin.sym} 200 -60 0 0 {name=p6 lab=VBN}
C {iopin.sym} 400 -120 0 0 {name=p7 lab=VBNC}
C {iopin.sym} 400 -90 0 0 {name=p8 lab=ISNK}
C {opin.sym} 400 -60 0 0 {name=p9 lab=A}
C {opin.sym} 600 -120 0 0 {name=p10 lab=B}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1R l=0.13u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1d lab=Xr}
C {lab_pin.sym} 80 100 0 0 {name=l1g lab=VREF}
C {lab_pin.sym} 120 130 0 1 {name=l1s lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l1b lab=VSS}
T {M1R: three of M1's 75 fingers (1:25), same 4.6 uA/um; sigma(VT) 2.2 mV sets VREF's spread against IN.} 160 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPR l=1u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=lprs lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=lprg lab=VBP}
C {lab_pin.sym} 120 430 0 1 {name=lprd lab=Xr}
C {lab_pin.sym} 120 400 0 1 {name=lprb lab=VDD}
T {MPR: MP / 25 (56u/1u, 7 fingers of 8u), 0.19 mA.} 160 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MCR l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=lcrs lab=Xr}
C {lab_pin.sym} 80 700 0 0 {name=lcrg lab=vbcr}
C {lab_pin.sym} 120 730 0 1 {name=lcrd lab=VREF}
C {lab_pin.sym} 120 700 0 1 {name=lcrb lab=VDD}
T {MCR: MC / 25.} 160 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MAR l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=lars lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=larg lab=Xr}
C {lab_pin.sym} 120 1030 0 1 {name=lard lab=vbcr}
C {lab_pin.sym} 120 1000 0 1 {name=larb lab=VDD}
T {MAR: MA / 25 (6.4u/1u), so Xr sits at X's level (M1R's drain voltage is M1's).} 160 960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 1300 0 0 {name=MASR l=2u w=12.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=lasd lab=vbcr}
C {lab_pin.sym} 80 1300 0 0 {name=lasg lab=VBN}
C {lab_pin.sym} 120 1330 0 1 {name=lass lab=VSS}
C {lab_pin.sym} 120 1300 0 1 {name=lasb lab=VSS}
T {MASR: MAS / 25 (12.8u/2u, 1.6 uA).} 160 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MCNR l=0.5u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=lcnd lab=VREF}
C {lab_pin.sym} 80 1600 0 0 {name=lcng lab=VBNC}
C {lab_pin.sym} 120 1630 0 1 {name=lcns lab=Sr}
C {lab_pin.sym} 120 1600 0 1 {name=lcnb lab=VSS}
T {MCNR: MCN / 25 (48u/0.5u); its gate is the preamp's VBNC, so Sr sits at S's level.} 160 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 1900 0 0 {name=MSR l=2u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 1 {name=lsrd lab=Sr}
C {lab_pin.sym} 80 1900 0 0 {name=lsrg lab=VBN}
C {lab_pin.sym} 120 1930 0 1 {name=lsrs lab=VSS}
C {lab_pin.sym} 120 1900 0 1 {name=lsrb lab=VSS}
T {MSR: MS / 25 (96u/2u).} 160 1860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 100 2200 0 0 {name=CR model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 2170 0 1 {name=lcr0 lab=VREF}
C {lab_pin.sym} 100 2230 0 1 {name=lcr1 lab=VSS}
T {CR 8 pF: the VREF loop's dominant pole (the preamp at 1:25 in unity gain; gm about 1.5 mS),
well under the pole at Xr: 67 deg at 21 MHz (loop bench, tt); at 2 pF it had 47 deg at 70 MHz.} 160 2160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MRD l=4u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=lrds lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=lrdg lab=ISNK}
C {lab_pin.sym} 920 130 0 1 {name=lrdd lab=ISNK}
C {lab_pin.sym} 920 100 0 1 {name=lrdb lab=VDD}
T {MRD diode of the 10 uA line: 40 fingers of the 1u/4u unit (0.25 uA a finger), a low overdrive for MSFS's gate.} 960 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MIR l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=lirs lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=lirg lab=ISNK}
C {lab_pin.sym} 920 430 0 1 {name=lird lab=A}
C {lab_pin.sym} 920 400 0 1 {name=lirb lab=VDD}
T {MIR: one 1u/4u unit of MRD's, 0.25 uA into RREF.} 960 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MIF l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=lifs lab=VDD}
C {lab_pin.sym} 880 700 0 0 {name=lifg lab=ISNK}
C {lab_pin.sym} 920 730 0 1 {name=lifd lab=B}
C {lab_pin.sym} 920 700 0 1 {name=lifb lab=VDD}
T {MIF: as MIR, 0.25 uA into the five FET units; MIR and MIF side by side, so the ratio is kept.} 960 660 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RREF w=0.5e-6 l=288e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 1 {name=lrrP lab=A}
C {lab_pin.sym} 900 1030 0 1 {name=lrrM lab=VREF}
T {RREF 150 kOhm: 37 mV at 0.25 uA (27..51 mV over the corners, with the bias current and rppd). The units sit
near moderate inversion (0.1 V over threshold at tt): a unit at rest (no drop across it) has a small-signal
resistance below its large-signal 750 kOhm at 37 mV.} 960 960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=U0a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=lU0ad lab=B}
C {lab_pin.sym} 1580 100 0 0 {name=lU0ag lab=VG}
C {lab_pin.sym} 1620 130 0 1 {name=lU0as lab=u0_1}
C {lab_pin.sym} 1620 100 0 1 {name=lU0ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=U0b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 70 0 1 {name=lU0bd lab=u0_1}
C {lab_pin.sym} 1730 100 0 0 {name=lU0bg lab=VG}
C {lab_pin.sym} 1770 130 0 1 {name=lU0bs lab=u0_2}
C {lab_pin.sym} 1770 100 0 1 {name=lU0bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=U0c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=lU0cd lab=u0_2}
C {lab_pin.sym} 1880 100 0 0 {name=lU0cg lab=VG}
C {lab_pin.sym} 1920 130 0 1 {name=lU0cs lab=u0_3}
C {lab_pin.sym} 1920 100 0 1 {name=lU0cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 100 0 0 {name=U0d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 70 0 1 {name=lU0dd lab=u0_3}
C {lab_pin.sym} 2030 100 0 0 {name=lU0dg lab=VG}
C {lab_pin.sym} 2070 130 0 1 {name=lU0ds lab=u0_4}
C {lab_pin.sym} 2070 100 0 1 {name=lU0db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=U0e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=lU0ed lab=u0_4}
C {lab_pin.sym} 2180 100 0 0 {name=lU0eg lab=VG}
C {lab_pin.sym} 2220 130 0 1 {name=lU0es lab=VREF}
C {lab_pin.sym} 2220 100 0 1 {name=lU0eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=U1a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=lU1ad lab=B}
C {lab_pin.sym} 1580 400 0 0 {name=lU1ag lab=VG}
C {lab_pin.sym} 1620 430 0 1 {name=lU1as lab=u1_1}
C {lab_pin.sym} 1620 400 0 1 {name=lU1ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=U1b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=lU1bd lab=u1_1}
C {lab_pin.sym} 1730 400 0 0 {name=lU1bg lab=VG}
C {lab_pin.sym} 1770 430 0 1 {name=lU1bs lab=u1_2}
C {lab_pin.sym} 1770 400 0 1 {name=lU1bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=U1c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=lU1cd lab=u1_2}
C {lab_pin.sym} 1880 400 0 0 {name=lU1cg lab=VG}
C {lab_pin.sym} 1920 430 0 1 {name=lU1cs lab=u1_3}
C {lab_pin.sym} 1920 400 0 1 {name=lU1cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 400 0 0 {name=U1d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 370 0 1 {name=lU1dd lab=u1_3}
C {lab_pin.sym} 2030 400 0 0 {name=lU1dg lab=VG}
C {lab_pin.sym} 2070 430 0 1 {name=lU1ds lab=u1_4}
C {lab_pin.sym} 2070 400 0 1 {name=lU1db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=U1e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=lU1ed lab=u1_4}
C {lab_pin.sym} 2180 400 0 0 {name=lU1eg lab=VG}
C {lab_pin.sym} 2220 430 0 1 {name=lU1es lab=VREF}
C {lab_pin.sym} 2220 400 0 1 {name=lU1eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=U2a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=lU2ad lab=B}
C {lab_pin.sym} 1580 700 0 0 {name=lU2ag lab=VG}
C {lab_pin.sym} 1620 730 0 1 {name=lU2as lab=u2_1}
C {lab_pin.sym} 1620 700 0 1 {name=lU2ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 700 0 0 {name=U2b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 670 0 1 {name=lU2bd lab=u2_1}
C {lab_pin.sym} 1730 700 0 0 {name=lU2bg lab=VG}
C {lab_pin.sym} 1770 730 0 1 {name=lU2bs lab=u2_2}
C {lab_pin.sym} 1770 700 0 1 {name=lU2bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=U2c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=lU2cd lab=u2_2}
C {lab_pin.sym} 1880 700 0 0 {name=lU2cg lab=VG}
C {lab_pin.sym} 1920 730 0 1 {name=lU2cs lab=u2_3}
C {lab_pin.sym} 1920 700 0 1 {name=lU2cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 700 0 0 {name=U2d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 670 0 1 {name=lU2dd lab=u2_3}
C {lab_pin.sym} 2030 700 0 0 {name=lU2dg lab=VG}
C {lab_pin.sym} 2070 730 0 1 {name=lU2ds lab=u2_4}
C {lab_pin.sym} 2070 700 0 1 {name=lU2db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=U2e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=lU2ed lab=u2_4}
C {lab_pin.sym} 2180 700 0 0 {name=lU2eg lab=VG}
C {lab_pin.sym} 2220 730 0 1 {name=lU2es lab=VREF}
C {lab_pin.sym} 2220 700 0 1 {name=lU2eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=U3a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=lU3ad lab=B}
C {lab_pin.sym} 1580 1000 0 0 {name=lU3ag lab=VG}
C {lab_pin.sym} 1620 1030 0 1 {name=lU3as lab=u3_1}
C {lab_pin.sym} 1620 1000 0 1 {name=lU3ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1000 0 0 {name=U3b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 1 {name=lU3bd lab=u3_1}
C {lab_pin.sym} 1730 1000 0 0 {name=lU3bg lab=VG}
C {lab_pin.sym} 1770 1030 0 1 {name=lU3bs lab=u3_2}
C {lab_pin.sym} 1770 1000 0 1 {name=lU3bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=U3c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=lU3cd lab=u3_2}
C {lab_pin.sym} 1880 1000 0 0 {name=lU3cg lab=VG}
C {lab_pin.sym} 1920 1030 0 1 {name=lU3cs lab=u3_3}
C {lab_pin.sym} 1920 1000 0 1 {name=lU3cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1000 0 0 {name=U3d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 970 0 1 {name=lU3dd lab=u3_3}
C {lab_pin.sym} 2030 1000 0 0 {name=lU3dg lab=VG}
C {lab_pin.sym} 2070 1030 0 1 {name=lU3ds lab=u3_4}
C {lab_pin.sym} 2070 1000 0 1 {name=lU3db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=U3e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=lU3ed lab=u3_4}
C {lab_pin.sym} 2180 1000 0 0 {name=lU3eg lab=VG}
C {lab_pin.sym} 2220 1030 0 1 {name=lU3es lab=VREF}
C {lab_pin.sym} 2220 1000 0 1 {name=lU3eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=U4a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=lU4ad lab=B}
C {lab_pin.sym} 1580 1300 0 0 {name=lU4ag lab=VG}
C {lab_pin.sym} 1620 1330 0 1 {name=lU4as lab=u4_1}
C {lab_pin.sym} 1620 1300 0 1 {name=lU4ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1300 0 0 {name=U4b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1270 0 1 {name=lU4bd lab=u4_1}
C {lab_pin.sym} 1730 1300 0 0 {name=lU4bg lab=VG}
C {lab_pin.sym} 1770 1330 0 1 {name=lU4bs lab=u4_2}
C {lab_pin.sym} 1770 1300 0 1 {name=lU4bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1300 0 0 {name=U4c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 1 {name=lU4cd lab=u4_2}
C {lab_pin.sym} 1880 1300 0 0 {name=lU4cg lab=VG}
C {lab_pin.sym} 1920 1330 0 1 {name=lU4cs lab=u4_3}
C {lab_pin.sym} 1920 1300 0 1 {name=lU4cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1300 0 0 {name=U4d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 1270 0 1 {name=lU4dd lab=u4_3}
C {lab_pin.sym} 2030 1300 0 0 {name=lU4dg lab=VG}
C {lab_pin.sym} 2070 1330 0 1 {name=lU4ds lab=u4_4}
C {lab_pin.sym} 2070 1300 0 1 {name=lU4db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=U4e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=lU4ed lab=u4_4}
C {lab_pin.sym} 2180 1300 0 0 {name=lU4eg lab=VG}
C {lab_pin.sym} 2220 1330 0 1 {name=lU4es lab=VREF}
C {lab_pin.sym} 2220 1300 0 1 {name=lU4eb lab=VSS}
T {U0..U4: five copies of the array's FET unit (five 2u/10u in series, 2u/50u in all), repeated instances
so that each has its own mismatch draw; their mean sets VG for all eight array units.} 1660 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MT l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=lmtd lab=t}
C {lab_pin.sym} 880 1300 0 0 {name=lmtg lab=VBN}
C {lab_pin.sym} 920 1330 0 1 {name=lmts lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=lmtb lab=VSS}
T {MT tail: 1u/10u on the VBN line, 52 nA at tt (37..80 nA over the corners): a small tail keeps the pair's gm
(0.57 uS a side) low, so that CC's 4 pF puts the loop's crossing near 13 kHz. t sits at 0.26..0.33 V, 0.16 V over MT's vdss.} 960 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=lmn1d lab=o1}
C {lab_pin.sym} 880 1600 0 0 {name=lmn1g lab=B}
C {lab_pin.sym} 920 1630 0 1 {name=lmn1s lab=t}
C {lab_pin.sym} 920 1600 0 1 {name=lmn1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=lmn2d lab=d1}
C {lab_pin.sym} 880 1900 0 0 {name=lmn2g lab=A}
C {lab_pin.sym} 920 1930 0 1 {name=lmn2s lab=t}
C {lab_pin.sym} 920 1900 0 1 {name=lmn2b lab=VSS}
T {MN1, MN2: 2u/4u, weak inversion at 26 nA. An NMOS pair because A and B sit at VREF + 27..51 mV (0.40..0.53 V),
too low for a PMOS pair and its tail at slow_cold. B drives MN1, on the output side: B up takes o1 down, MP2 up,
vgc and VG up, the units' resistance down and B down (negative feedback).} 960 1860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=ML1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=lml1s lab=VDD}
C {lab_pin.sym} 880 2200 0 0 {name=lml1g lab=d1}
C {lab_pin.sym} 920 2230 0 1 {name=lml1d lab=d1}
C {lab_pin.sym} 920 2200 0 1 {name=lml1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=ML2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 1 {name=lml2s lab=VDD}
C {lab_pin.sym} 880 2500 0 0 {name=lml2g lab=d1}
C {lab_pin.sym} 920 2530 0 1 {name=lml2d lab=o1}
C {lab_pin.sym} 920 2500 0 1 {name=lml2b lab=VDD}
T {ML1, ML2: PMOS mirror load, 1u/4u (the long PMOS's gds, 6 nS, sets most of stage 1's gain).} 960 2460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MP2 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=lmp2s lab=s2}
C {lab_pin.sym} 880 2800 0 0 {name=lmp2g lab=o1}
C {lab_pin.sym} 920 2830 0 1 {name=lmp2d lab=vgc}
C {lab_pin.sym} 920 2800 0 1 {name=lmp2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3400 0 0 {name=MEN l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 1 {name=lmens lab=VDD}
C {lab_pin.sym} 880 3400 0 0 {name=lmeng lab=vbpr}
C {lab_pin.sym} 920 3430 0 1 {name=lmend lab=s2}
C {lab_pin.sym} 920 3400 0 1 {name=lmenb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3100 0 0 {name=MNS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 1 {name=lmnsd lab=vgc}
C {lab_pin.sym} 880 3100 0 0 {name=lmnsg lab=VBN}
C {lab_pin.sym} 920 3130 0 1 {name=lmnss lab=VSS}
C {lab_pin.sym} 920 3100 0 1 {name=lmnsb lab=VSS}
T {Second stage. MP2 10u/4u (ten times ML's W/L for about ten times ML's current, so o1 rests at d1's
level, within 20 mV, and the systematic offset stays under 0.5 mV); MNS 2u/2u on VBN, 0.27 uA at tt. vgc now
needs only MNS's vdss under it (margin 0.15 V at fast_hot): the one-stage amplifier's output had the
pair and its tail under it and was in triode at fast_hot (design review, R10). Loop gain 50..57 dB at 10 Hz (the loop bench's lowest frequency), eight corners and crossings.
MEN (one 10u/1u finger on MSFS's gate; a switch, in triode by design, 2 mV drop at rest) feeds MP2: until the VG pull-up has its bias,
MP2 cannot wind vgc up (without it, VG sat at VDD for 100 us after a 1 us ramp at slow_cold).} 960 2760 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1300 2800 0 0 {name=CC1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 1 {name=lcc1a lab=VG}
C {lab_pin.sym} 1300 2830 0 1 {name=lcc1b lab=o1}
C {sg13g2_pr/cap_cmim.sym} 1300 3100 0 0 {name=CC2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3070 0 1 {name=lcc2a lab=VG}
C {lab_pin.sym} 1300 3130 0 1 {name=lcc2b lab=o1}
T {CC1, CC2: 4 pF Miller capacitor, VG to o1 (bottom plate on VG): sets the VG loop's crossing, 10..18 kHz,
well under the right-half-plane zero of the units' gate coupling; phase margin 75..77 deg (loop bench, 50 pF).
Taken from VG, not vgc: VG and o1 rest within 0.2 V of each other, so CC starts up near its final charge;
from vgc (0.4 V under o1) it had to be recharged by the pair's few nA after every start: 150 us.} 1360 2760 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 1900 0 0 {name=CG1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 1 {name=lcg1a lab=vgc}
C {lab_pin.sym} 1600 1930 0 1 {name=lcg1b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 1900 0 0 {name=CG2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1870 0 1 {name=lcg2a lab=vgc}
C {lab_pin.sym} 1900 1930 0 1 {name=lcg2b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 1900 0 0 {name=CG3 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1870 0 1 {name=lcg3a lab=vgc}
C {lab_pin.sym} 2200 1930 0 1 {name=lcg3b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 1900 0 0 {name=CG4 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1870 0 1 {name=lcg4a lab=vgc}
C {lab_pin.sym} 2500 1930 0 1 {name=lcg4b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1900 0 0 {name=CG5 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1870 0 1 {name=lcg5a lab=vgc}
C {lab_pin.sym} 2800 1930 0 1 {name=lcg5b lab=VSS}
T {CG1..CG5, 10 pF on vgc: MP2's second pole, gm/C near 100 kHz, stays well over the crossing, and at the
shaping frequencies vgc sees 16 kOhm (1 MHz), which keeps stage 2's noise current off VG.} 1660 1960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2300 0 0 {name=MSF l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2270 0 1 {name=lmsfs lab=VG}
C {lab_pin.sym} 1580 2300 0 0 {name=lmsfg lab=vgc}
C {lab_pin.sym} 1620 2330 0 1 {name=lmsfd lab=VSS}
C {lab_pin.sym} 1620 2300 0 1 {name=lmsfb lab=VG}
T {MSF follower: 80u/0.3u, bulk to source, 0.2 mA near weak inversion, about 400 Ohm at VG. With a slow
loop alone, PA's step pulled VG for microseconds and 35 % of the pulse's charge went astray.} 1660 2260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=MSFS l=1u w=260u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=lmsfss lab=VDD}
C {lab_pin.sym} 1580 2600 0 0 {name=lmsfsg lab=vbpr}
C {lab_pin.sym} 1620 2630 0 1 {name=lmsfsd lab=VG}
C {lab_pin.sym} 1620 2600 0 1 {name=lmsfsb lab=VDD}
T {MSFS: 26 fingers of 10u/1u, 0.2 mA at tt, its gate on the ISNK line (MRD) through RFR/CFR. MRD's overdrive
is low (vdss 0.16 V at tt, 0.19 V at ss_hot): on the VBP line its vdss was 0.29 V at ss_hot, more than VDD - VG
(design review, R12). Now VDD - VG is 0.28 V at ss_hot and 0.23 V at slow_cold: margin 92 and 102 mV (63 mV at ss_fastpass, the lowest).
The filter keeps the diode's noise, times MSFS's 20:1 ratio, off VG (VG's noise reaches IN and SVG through the
units' gate capacitance: design note 11).} 1660 2560 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2300 2300 0 0 {name=RFR w=0.5e-6 l=961e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 2270 0 1 {name=lrfrP lab=ISNK}
C {lab_pin.sym} 2300 2330 0 1 {name=lrfrM lab=vbpr}
C {sg13g2_pr/cap_cmim.sym} 2300 2600 0 0 {name=CFR model=cap_cmim w=81.5e-6 l=81.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 2570 0 1 {name=lcfr0 lab=VDD}
C {lab_pin.sym} 2300 2630 0 1 {name=lcfr1 lab=vbpr}
T {RFR 500 kOhm with CFR 10 pF: 32 kHz low-pass on the gate of MSFS.} 2360 2260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2600 2300 0 0 {name=CVBCR model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2270 0 1 {name=lcvbcr0 lab=VDD}
C {lab_pin.sym} 2600 2330 0 1 {name=lcvbcr1 lab=vbcr}
T {CVBCR 80 fF: CVBC / 25, as the rest of the replica.} 2660 2260 0 0 0.2 0.2 {}

