v {xschem version=3.4.5 file_version=1.2
* groupstrip fbarray: six cells, each a 2 pF cmim unit in parallel with a triode LV NMOS unit
* (2u/50u) whose gate is VG from the replica; F1..F3's capacitors are 2 % larger (see below).
* F0 is always between IN and PA. F1..F3's capacitors are between IN and PA when RANGE=1 (low
* range, Cf = 8 pF); when RANGE=0 their far end Bk is held at IN, so both plates sit at IN and a
* range change stores no charge. F1..F3's FET units run from PA to nk: nk is joined to IN in the
* low range and held at PA otherwise, and their gate line vgl is sequenced (a delay rd) so that
* the units' channel charge never reaches IN when the range changes. P0 and P1 are always between
* PA and SVG (Cpz = 4 pF and the compensation FETs), so the charge gain Cpz/Cf is 2 (high range)
* or 0.5 (low range). Two units, not four: Cpz is most of PA's load, and the high range's loop
* (feedback factor 2/55 at 50 pF) crosses at gm1/(2 pi Cin (Cpz + Cf + 3 pF)/Cf); with 4 pF it is
* about 1.4 times faster, and the range ratio at 50 pF rose from 3.90 to 3.95 (nominal, tt and
* fast_hot). Stage 1's C1 is halved with it (shaper), so S1's swing is unchanged.
* The cmim's bottom plate (c1) is on the driven side (PA, or Bk) in every cell.
* F1..F3's capacitors are 36.82 um squares, 2 % more than F0's 36.46 um: Cf steps 1:4.06, not 1:4.
* The high range's preamp loop is 3.5 times slower than the low range's (feedback factor 2/55
* against 8/61 at 50 pF) and loses 1.1 to 2.1 % more to ballistic deficit (more at 50 pF and
* slow_cold), and the extracted core's wiring adds to the high range's Cf; with equal units the
* range ratio's mean read 3.915 to 3.958 over the corners and strips (mm bench, 30 samples, CI's
* signoff run), and 3.902 at mean - 3 sigma (slow_cold, 50 pF), under the 3.92 limit. The 1.5 %
* step centres it (3.974 at slow_cold, 50 pF). The low range's Rf*Cf grows 1.5 % with it, so its
* pole-zero ratio Rpz*Cpz/(Rf*Cf) falls 1.5 % (fit of the extracted core: 0.975 at tt, 0.935 at
* slow_cold): the tail it leaves stays on the pulse's side (no undershoot) and grows; the low range's
* undershoot and pile-up rows were rerun with it.
}
G {}
K {}
V {}
S {}
E {}
T {groupstrip fbarray: Cf and Rf units, Cpz and compensation FETs, range switches} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=IN}
C {iopin.sym} 200 -120 0 0 {name=p4 lab=PA}
C {iopin.sym} 200 -90 0 0 {name=p5 lab=SVG}
C {ipin.sym} 200 -60 0 0 {name=p6 lab=VG}
C {ipin.sym} 400 -120 0 0 {name=p7 lab=RANGE}
T {Cell unit, the same in all six cells but F1..F3's capacitors (36.82u, 2 % larger; see the header):
cmim 36.46u x 36.46u = 2.0 pF (1.5 fF/um2 and 40 aF/um of edge); its mismatch, 1 %/sqrt(1329 um2) = 0.03 %, is far
under the range-ratio budget. FET unit 2u/50u (100 um2) near moderate inversion (0.13 V over threshold at tt), as five 2u/10u devices in series (the model's length range ends at 10 um): about 610 kOhm small-signal at rest at VG = 0.80 V (tt; 670 kOhm at slow_cold, 550 kOhm at fast_hot; operating-point runs);
sigma(VT) 0.39 mV times the unit's gm/I (7 to 13 /V over the corners and crossings, replica operating points) gives 0.28 to 0.51 % a unit, inside the 0.75 % that the
pole-zero budget allows; its gate area (about 1 pF) is what couples PA into VG, so it is kept this small.} 600 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CF0 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=lcf0a lab=IN}
C {lab_pin.sym} 0 130 0 1 {name=lcf0b lab=PA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MF0a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=lMF0ad lab=PA}
C {lab_pin.sym} 280 100 0 0 {name=lMF0ag lab=VG}
C {lab_pin.sym} 320 130 0 1 {name=lMF0as lab=mf0_1}
C {lab_pin.sym} 320 100 0 1 {name=lMF0ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MF0b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=lMF0bd lab=mf0_1}
C {lab_pin.sym} 430 100 0 0 {name=lMF0bg lab=VG}
C {lab_pin.sym} 470 130 0 1 {name=lMF0bs lab=mf0_2}
C {lab_pin.sym} 470 100 0 1 {name=lMF0bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MF0c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=lMF0cd lab=mf0_2}
C {lab_pin.sym} 580 100 0 0 {name=lMF0cg lab=VG}
C {lab_pin.sym} 620 130 0 1 {name=lMF0cs lab=mf0_3}
C {lab_pin.sym} 620 100 0 1 {name=lMF0cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MF0d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=lMF0dd lab=mf0_3}
C {lab_pin.sym} 730 100 0 0 {name=lMF0dg lab=VG}
C {lab_pin.sym} 770 130 0 1 {name=lMF0ds lab=mf0_4}
C {lab_pin.sym} 770 100 0 1 {name=lMF0db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MF0e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=lMF0ed lab=mf0_4}
C {lab_pin.sym} 880 100 0 0 {name=lMF0eg lab=VG}
C {lab_pin.sym} 920 130 0 1 {name=lMF0es lab=IN}
C {lab_pin.sym} 920 100 0 1 {name=lMF0eb lab=VSS}
T {F0: Cf and Rf, both ranges} 1100 60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CF1 model=cap_cmim w=36.82e-6 l=36.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=lcf1a lab=IN}
C {lab_pin.sym} 0 430 0 1 {name=lcf1b lab=B1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MF1a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=lMF1ad lab=PA}
C {lab_pin.sym} 280 400 0 0 {name=lMF1ag lab=vgl}
C {lab_pin.sym} 320 430 0 1 {name=lMF1as lab=mf1_1}
C {lab_pin.sym} 320 400 0 1 {name=lMF1ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=MF1b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=lMF1bd lab=mf1_1}
C {lab_pin.sym} 430 400 0 0 {name=lMF1bg lab=vgl}
C {lab_pin.sym} 470 430 0 1 {name=lMF1bs lab=mf1_2}
C {lab_pin.sym} 470 400 0 1 {name=lMF1bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MF1c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lMF1cd lab=mf1_2}
C {lab_pin.sym} 580 400 0 0 {name=lMF1cg lab=vgl}
C {lab_pin.sym} 620 430 0 1 {name=lMF1cs lab=mf1_3}
C {lab_pin.sym} 620 400 0 1 {name=lMF1cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MF1d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=lMF1dd lab=mf1_3}
C {lab_pin.sym} 730 400 0 0 {name=lMF1dg lab=vgl}
C {lab_pin.sym} 770 430 0 1 {name=lMF1ds lab=mf1_4}
C {lab_pin.sym} 770 400 0 1 {name=lMF1db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MF1e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=lMF1ed lab=mf1_4}
C {lab_pin.sym} 880 400 0 0 {name=lMF1eg lab=vgl}
C {lab_pin.sym} 920 430 0 1 {name=lMF1es lab=n1}
C {lab_pin.sym} 920 400 0 1 {name=lMF1eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=SA1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=lsa1d lab=B1}
C {lab_pin.sym} 1480 400 0 0 {name=lsa1g lab=r}
C {lab_pin.sym} 1520 430 0 1 {name=lsa1s lab=PA}
C {lab_pin.sym} 1520 400 0 1 {name=lsa1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=SB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=lsb1d lab=B1}
C {lab_pin.sym} 1780 400 0 0 {name=lsb1g lab=rb}
C {lab_pin.sym} 1820 430 0 1 {name=lsb1s lab=IN}
C {lab_pin.sym} 1820 400 0 1 {name=lsb1b lab=VSS}
T {F1 (unit: five 2u/10u in series, inside the model's length range, from PA to n1; its gate on vgl, VG in the
low range and VSS in the high range): SA1 joins B1 to PA in the low range; SB1 holds B1 at IN in the high range.
SA 40u/0.13u: about 110 Ohm at slow_cold (VGS 0.6 V with the source at 0.53 V), under the 200 Ohm budget (0.4 ns with 2 pF).} 2160 360 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CF2 model=cap_cmim w=36.82e-6 l=36.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=lcf2a lab=IN}
C {lab_pin.sym} 0 730 0 1 {name=lcf2b lab=B2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MF2a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=lMF2ad lab=PA}
C {lab_pin.sym} 280 700 0 0 {name=lMF2ag lab=vgl}
C {lab_pin.sym} 320 730 0 1 {name=lMF2as lab=mf2_1}
C {lab_pin.sym} 320 700 0 1 {name=lMF2ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=MF2b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=lMF2bd lab=mf2_1}
C {lab_pin.sym} 430 700 0 0 {name=lMF2bg lab=vgl}
C {lab_pin.sym} 470 730 0 1 {name=lMF2bs lab=mf2_2}
C {lab_pin.sym} 470 700 0 1 {name=lMF2bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MF2c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=lMF2cd lab=mf2_2}
C {lab_pin.sym} 580 700 0 0 {name=lMF2cg lab=vgl}
C {lab_pin.sym} 620 730 0 1 {name=lMF2cs lab=mf2_3}
C {lab_pin.sym} 620 700 0 1 {name=lMF2cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 700 0 0 {name=MF2d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 670 0 1 {name=lMF2dd lab=mf2_3}
C {lab_pin.sym} 730 700 0 0 {name=lMF2dg lab=vgl}
C {lab_pin.sym} 770 730 0 1 {name=lMF2ds lab=mf2_4}
C {lab_pin.sym} 770 700 0 1 {name=lMF2db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MF2e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=lMF2ed lab=mf2_4}
C {lab_pin.sym} 880 700 0 0 {name=lMF2eg lab=vgl}
C {lab_pin.sym} 920 730 0 1 {name=lMF2es lab=n2}
C {lab_pin.sym} 920 700 0 1 {name=lMF2eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=SA2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=lsa2d lab=B2}
C {lab_pin.sym} 1480 700 0 0 {name=lsa2g lab=r}
C {lab_pin.sym} 1520 730 0 1 {name=lsa2s lab=PA}
C {lab_pin.sym} 1520 700 0 1 {name=lsa2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=SB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=lsb2d lab=B2}
C {lab_pin.sym} 1780 700 0 0 {name=lsb2g lab=rb}
C {lab_pin.sym} 1820 730 0 1 {name=lsb2s lab=IN}
C {lab_pin.sym} 1820 700 0 1 {name=lsb2b lab=VSS}
T {F2: as F1} 2160 660 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CF3 model=cap_cmim w=36.82e-6 l=36.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=lcf3a lab=IN}
C {lab_pin.sym} 0 1030 0 1 {name=lcf3b lab=B3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MF3a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=lMF3ad lab=PA}
C {lab_pin.sym} 280 1000 0 0 {name=lMF3ag lab=vgl}
C {lab_pin.sym} 320 1030 0 1 {name=lMF3as lab=mf3_1}
C {lab_pin.sym} 320 1000 0 1 {name=lMF3ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1000 0 0 {name=MF3b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 970 0 1 {name=lMF3bd lab=mf3_1}
C {lab_pin.sym} 430 1000 0 0 {name=lMF3bg lab=vgl}
C {lab_pin.sym} 470 1030 0 1 {name=lMF3bs lab=mf3_2}
C {lab_pin.sym} 470 1000 0 1 {name=lMF3bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MF3c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=lMF3cd lab=mf3_2}
C {lab_pin.sym} 580 1000 0 0 {name=lMF3cg lab=vgl}
C {lab_pin.sym} 620 1030 0 1 {name=lMF3cs lab=mf3_3}
C {lab_pin.sym} 620 1000 0 1 {name=lMF3cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1000 0 0 {name=MF3d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=lMF3dd lab=mf3_3}
C {lab_pin.sym} 730 1000 0 0 {name=lMF3dg lab=vgl}
C {lab_pin.sym} 770 1030 0 1 {name=lMF3ds lab=mf3_4}
C {lab_pin.sym} 770 1000 0 1 {name=lMF3db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MF3e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=lMF3ed lab=mf3_4}
C {lab_pin.sym} 880 1000 0 0 {name=lMF3eg lab=vgl}
C {lab_pin.sym} 920 1030 0 1 {name=lMF3es lab=n3}
C {lab_pin.sym} 920 1000 0 1 {name=lMF3eb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=SA3 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=lsa3d lab=B3}
C {lab_pin.sym} 1480 1000 0 0 {name=lsa3g lab=r}
C {lab_pin.sym} 1520 1030 0 1 {name=lsa3s lab=PA}
C {lab_pin.sym} 1520 1000 0 1 {name=lsa3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=SB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=lsb3d lab=B3}
C {lab_pin.sym} 1780 1000 0 0 {name=lsb3g lab=rb}
C {lab_pin.sym} 1820 1030 0 1 {name=lsb3s lab=IN}
C {lab_pin.sym} 1820 1000 0 1 {name=lsb3b lab=VSS}
T {F3: as F1} 2160 960 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CP0 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=lcp0a lab=SVG}
C {lab_pin.sym} 0 1330 0 1 {name=lcp0b lab=PA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MP0a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=lMP0ad lab=PA}
C {lab_pin.sym} 280 1300 0 0 {name=lMP0ag lab=VG}
C {lab_pin.sym} 320 1330 0 1 {name=lMP0as lab=mp0_1}
C {lab_pin.sym} 320 1300 0 1 {name=lMP0ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1300 0 0 {name=MP0b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1270 0 1 {name=lMP0bd lab=mp0_1}
C {lab_pin.sym} 430 1300 0 0 {name=lMP0bg lab=VG}
C {lab_pin.sym} 470 1330 0 1 {name=lMP0bs lab=mp0_2}
C {lab_pin.sym} 470 1300 0 1 {name=lMP0bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MP0c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=lMP0cd lab=mp0_2}
C {lab_pin.sym} 580 1300 0 0 {name=lMP0cg lab=VG}
C {lab_pin.sym} 620 1330 0 1 {name=lMP0cs lab=mp0_3}
C {lab_pin.sym} 620 1300 0 1 {name=lMP0cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1300 0 0 {name=MP0d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1270 0 1 {name=lMP0dd lab=mp0_3}
C {lab_pin.sym} 730 1300 0 0 {name=lMP0dg lab=VG}
C {lab_pin.sym} 770 1330 0 1 {name=lMP0ds lab=mp0_4}
C {lab_pin.sym} 770 1300 0 1 {name=lMP0db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MP0e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=lMP0ed lab=mp0_4}
C {lab_pin.sym} 880 1300 0 0 {name=lMP0eg lab=VG}
C {lab_pin.sym} 920 1330 0 1 {name=lMP0es lab=SVG}
C {lab_pin.sym} 920 1300 0 1 {name=lMP0eb lab=VSS}
T {P0: Cpz unit and compensation FET, PA to SVG; same gate, body and unit as F0, so its current is
F(PA) - F(SVG) as F0's is F(PA) - F(IN), and SVG's offset from IN only adds a DC current.} 1100 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CP1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=lcp1a lab=SVG}
C {lab_pin.sym} 0 1630 0 1 {name=lcp1b lab=PA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MP1a l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=lMP1ad lab=PA}
C {lab_pin.sym} 280 1600 0 0 {name=lMP1ag lab=VG}
C {lab_pin.sym} 320 1630 0 1 {name=lMP1as lab=mp1_1}
C {lab_pin.sym} 320 1600 0 1 {name=lMP1ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1600 0 0 {name=MP1b l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1570 0 1 {name=lMP1bd lab=mp1_1}
C {lab_pin.sym} 430 1600 0 0 {name=lMP1bg lab=VG}
C {lab_pin.sym} 470 1630 0 1 {name=lMP1bs lab=mp1_2}
C {lab_pin.sym} 470 1600 0 1 {name=lMP1bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MP1c l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=lMP1cd lab=mp1_2}
C {lab_pin.sym} 580 1600 0 0 {name=lMP1cg lab=VG}
C {lab_pin.sym} 620 1630 0 1 {name=lMP1cs lab=mp1_3}
C {lab_pin.sym} 620 1600 0 1 {name=lMP1cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1600 0 0 {name=MP1d l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 1 {name=lMP1dd lab=mp1_3}
C {lab_pin.sym} 730 1600 0 0 {name=lMP1dg lab=VG}
C {lab_pin.sym} 770 1630 0 1 {name=lMP1ds lab=mp1_4}
C {lab_pin.sym} 770 1600 0 1 {name=lMP1db lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MP1e l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=lMP1ed lab=mp1_4}
C {lab_pin.sym} 880 1600 0 0 {name=lMP1eg lab=VG}
C {lab_pin.sym} 920 1630 0 1 {name=lMP1es lab=SVG}
C {lab_pin.sym} 920 1600 0 1 {name=lMP1eb lab=VSS}
T {P1: as P0} 1100 1560 0 0 0.2 0.2 {}


C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=li1nd lab=rb}
C {lab_pin.sym} 1480 1300 0 0 {name=li1ng lab=RANGE}
C {lab_pin.sym} 1520 1330 0 1 {name=li1ns lab=VSS}
C {lab_pin.sym} 1520 1300 0 1 {name=li1nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=li1ps lab=VDD}
C {lab_pin.sym} 1480 1600 0 0 {name=li1pg lab=RANGE}
C {lab_pin.sym} 1520 1630 0 1 {name=li1pd lab=rb}
C {lab_pin.sym} 1520 1600 0 1 {name=li1pb lab=VDD}
T {RANGE input inverter, minimum-length: the pin's only load (a few fF), so RANGE through 1 kOhm
switches in well under its 1 ns edge.} 1560 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 1 {name=li2nd lab=r}
C {lab_pin.sym} 1480 1900 0 0 {name=li2ng lab=rb}
C {lab_pin.sym} 1520 1930 0 1 {name=li2ns lab=VSS}
C {lab_pin.sym} 1520 1900 0 1 {name=li2nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=li2ps lab=VDD}
C {lab_pin.sym} 1480 2200 0 0 {name=li2pg lab=rb}
C {lab_pin.sym} 1520 2230 0 1 {name=li2pd lab=r}
C {lab_pin.sym} 1520 2200 0 1 {name=li2pb lab=VDD}
T {Second inverter, twice the first: drives the three SA gates (0.3 pF) in about 1 ns.
rb drives the SB gates. The switches are static once RANGE is set.} 1560 1860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MGP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=lmgps lab=VG}
C {lab_pin.sym} 2080 1300 0 0 {name=lmgpg lab=vonb}
C {lab_pin.sym} 2120 1330 0 1 {name=lmgpd lab=vgl}
C {lab_pin.sym} 2120 1300 0 1 {name=lmgpb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=lmgnd lab=vgl}
C {lab_pin.sym} 2080 1600 0 0 {name=lmgng lab=von}
C {lab_pin.sym} 2120 1630 0 1 {name=lmgns lab=VG}
C {lab_pin.sym} 2120 1600 0 1 {name=lmgnb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MGD l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 1 {name=lmgdd lab=vgl}
C {lab_pin.sym} 2080 1900 0 0 {name=lmgdg lab=vonb}
C {lab_pin.sym} 2120 1930 0 1 {name=lmgds lab=VSS}
C {lab_pin.sym} 2120 1900 0 1 {name=lmgdb lab=VSS}
T {vgl, the gate line of F1..F3: MGP (10u/0.13u, VSG = VG, about 0.5 kOhm) with MGN joins it to VG while von is
high (low range, and 0.6 us into the high range); MGD (0.15u/8u, weak on purpose: vgl falls slowly, so the units' channel
charge leaves into PA as a small current; with 1u/0.13u the fall's dip was 12 mV at fast_hot, 50 pF, rangestep bench) holds it at VSS in the high range, where the idle units
would only add their distributed RC lines' noise and a lossy capacitance: switching them off raised the
high range's 50 pF peak by 1.9 % and removed about 15 % of the output noise power (func and noise
benches, tt, first try).} 2160 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=SU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=lsu1d lab=n1}
C {lab_pin.sym} 2680 400 0 0 {name=lsu1g lab=su}
C {lab_pin.sym} 2720 430 0 1 {name=lsu1s lab=IN}
C {lab_pin.sym} 2720 400 0 1 {name=lsu1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 400 0 0 {name=SV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 370 0 1 {name=lsv1d lab=n1}
C {lab_pin.sym} 2830 400 0 0 {name=lsv1g lab=sub}
C {lab_pin.sym} 2870 430 0 1 {name=lsv1s lab=PA}
C {lab_pin.sym} 2870 400 0 1 {name=lsv1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=DSA1 l=0.13u w=18.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=ldsa1d lab=B1}
C {lab_pin.sym} 2980 400 0 0 {name=ldsa1g lab=rbb}
C {lab_pin.sym} 3020 430 0 1 {name=ldsa1s lab=B1}
C {lab_pin.sym} 3020 400 0 1 {name=ldsa1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 400 0 0 {name=DSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 370 0 1 {name=ldsb1d lab=IN}
C {lab_pin.sym} 3130 400 0 0 {name=ldsb1g lab=r}
C {lab_pin.sym} 3170 430 0 1 {name=ldsb1s lab=IN}
C {lab_pin.sym} 3170 400 0 1 {name=ldsb1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=SU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=lsu2d lab=n2}
C {lab_pin.sym} 2680 700 0 0 {name=lsu2g lab=su}
C {lab_pin.sym} 2720 730 0 1 {name=lsu2s lab=IN}
C {lab_pin.sym} 2720 700 0 1 {name=lsu2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 700 0 0 {name=SV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 670 0 1 {name=lsv2d lab=n2}
C {lab_pin.sym} 2830 700 0 0 {name=lsv2g lab=sub}
C {lab_pin.sym} 2870 730 0 1 {name=lsv2s lab=PA}
C {lab_pin.sym} 2870 700 0 1 {name=lsv2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=DSA2 l=0.13u w=18.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=ldsa2d lab=B2}
C {lab_pin.sym} 2980 700 0 0 {name=ldsa2g lab=rbb}
C {lab_pin.sym} 3020 730 0 1 {name=ldsa2s lab=B2}
C {lab_pin.sym} 3020 700 0 1 {name=ldsa2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 700 0 0 {name=DSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 670 0 1 {name=ldsb2d lab=IN}
C {lab_pin.sym} 3130 700 0 0 {name=ldsb2g lab=r}
C {lab_pin.sym} 3170 730 0 1 {name=ldsb2s lab=IN}
C {lab_pin.sym} 3170 700 0 1 {name=ldsb2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=SU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=lsu3d lab=n3}
C {lab_pin.sym} 2680 1000 0 0 {name=lsu3g lab=su}
C {lab_pin.sym} 2720 1030 0 1 {name=lsu3s lab=IN}
C {lab_pin.sym} 2720 1000 0 1 {name=lsu3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 1000 0 0 {name=SV3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 970 0 1 {name=lsv3d lab=n3}
C {lab_pin.sym} 2830 1000 0 0 {name=lsv3g lab=sub}
C {lab_pin.sym} 2870 1030 0 1 {name=lsv3s lab=PA}
C {lab_pin.sym} 2870 1000 0 1 {name=lsv3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=DSA3 l=0.13u w=18.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=ldsa3d lab=B3}
C {lab_pin.sym} 2980 1000 0 0 {name=ldsa3g lab=rbb}
C {lab_pin.sym} 3020 1030 0 1 {name=ldsa3s lab=B3}
C {lab_pin.sym} 3020 1000 0 1 {name=ldsa3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1000 0 0 {name=DSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 970 0 1 {name=ldsb3d lab=IN}
C {lab_pin.sym} 3130 1000 0 0 {name=ldsb3g lab=r}
C {lab_pin.sym} 3170 1030 0 1 {name=ldsb3s lab=IN}
C {lab_pin.sym} 3170 1000 0 1 {name=ldsb3b lab=VSS}
T {SUk, SVk (0.5u/0.13u): the IN end nk of the idle unit Fk. In the low range SUk joins nk to IN (about 3 kOhm
in series with the unit's 0.75 MOhm); in the high range, and while vgl moves, SVk holds nk at PA, so both
ends of the unit sit at PA whenever its channel forms or empties and none of its channel charge reaches IN
(the units' charge had put 110 to 170 fC into IN at a range change: design review, R17). DSAk (18.6u/0.13u,
about half of SAk, source and drain on Bk, gate rbb one inverter after SA's gate falls): takes back the
charge that SAk leaves on Bk when it opens, which reaches IN through CFk (rangestep bench, tt, 50 pF: fall
jump 192 mV with no dummy, +14 mV with 18u at fast_hot, -118 mV with 28u at tt). DSBk (0.5u/0.13u, source and drain on IN,
gate r): half of SBk, the same for SBk's charge at IN. SBk is 1u/0.13u: it only holds Bk's DC level.} 3300 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3100 0 0 {name=MI3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3070 0 1 {name=lmi3ps lab=VDD}
C {lab_pin.sym} 2680 3100 0 0 {name=lmi3pg lab=r}
C {lab_pin.sym} 2720 3130 0 1 {name=lmi3pd lab=rbb}
C {lab_pin.sym} 2720 3100 0 1 {name=lmi3pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3400 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3370 0 1 {name=lmi3nd lab=rbb}
C {lab_pin.sym} 2680 3400 0 0 {name=lmi3ng lab=r}
C {lab_pin.sym} 2720 3430 0 1 {name=lmi3ns lab=VSS}
C {lab_pin.sym} 2720 3400 0 1 {name=lmi3nb lab=VSS}
T {rbb, r inverted once more, for the dummies DSAk: they close after SAk has opened.} 3300 3060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1300 0 0 {name=MDP l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=lmdps lab=VDD}
C {lab_pin.sym} 2680 1300 0 0 {name=lmdpg lab=r}
C {lab_pin.sym} 2720 1330 0 1 {name=lmdpd lab=rdb}
C {lab_pin.sym} 2720 1300 0 1 {name=lmdpb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1600 0 0 {name=MDN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=lmdnd lab=rdb}
C {lab_pin.sym} 2680 1600 0 0 {name=lmdng lab=r}
C {lab_pin.sym} 2720 1630 0 1 {name=lmdns lab=VSS}
C {lab_pin.sym} 2720 1600 0 1 {name=lmdnb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 1450 0 0 {name=CD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1420 0 1 {name=lcda lab=rdb}
C {lab_pin.sym} 2900 1480 0 1 {name=lcdb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1300 0 0 {name=MD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1270 0 1 {name=lmd2ps lab=VDD}
C {lab_pin.sym} 3080 1300 0 0 {name=lmd2pg lab=rdb}
C {lab_pin.sym} 3120 1330 0 1 {name=lmd2pd lab=rd}
C {lab_pin.sym} 3120 1300 0 1 {name=lmd2pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1600 0 0 {name=MD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1570 0 1 {name=lmd2nd lab=rd}
C {lab_pin.sym} 3080 1600 0 0 {name=lmd2ng lab=rdb}
C {lab_pin.sym} 3120 1630 0 1 {name=lmd2ns lab=VSS}
C {lab_pin.sym} 3120 1600 0 1 {name=lmd2nb lab=VSS}
T {Delay rd of r: MDP (0.3u/10u) and MDN (0.15u/10u) charge CD (1 pF) slowly, MD2 squares it: rd follows
r 0.3 us later on its rise and 0.6 us later on its fall (rangestep bench, tt).} 3300 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1900 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1870 0 1 {name=lmo1ps lab=VDD}
C {lab_pin.sym} 2680 1900 0 0 {name=lmo1pg lab=r}
C {lab_pin.sym} 2720 1930 0 1 {name=lmo1pd lab=o1n}
C {lab_pin.sym} 2720 1900 0 1 {name=lmo1pb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 1900 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 1870 0 1 {name=lmo2ps lab=o1n}
C {lab_pin.sym} 2830 1900 0 0 {name=lmo2pg lab=rd}
C {lab_pin.sym} 2870 1930 0 1 {name=lmo2pd lab=vonb}
C {lab_pin.sym} 2870 1900 0 1 {name=lmo2pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2200 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2170 0 1 {name=lmo1nd lab=vonb}
C {lab_pin.sym} 2680 2200 0 0 {name=lmo1ng lab=r}
C {lab_pin.sym} 2720 2230 0 1 {name=lmo1ns lab=VSS}
C {lab_pin.sym} 2720 2200 0 1 {name=lmo1nb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 2200 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 2170 0 1 {name=lmo2nd lab=vonb}
C {lab_pin.sym} 2830 2200 0 0 {name=lmo2ng lab=rd}
C {lab_pin.sym} 2870 2230 0 1 {name=lmo2ns lab=VSS}
C {lab_pin.sym} 2870 2200 0 1 {name=lmo2nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1900 0 0 {name=MO3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1870 0 1 {name=lmo3ps lab=VDD}
C {lab_pin.sym} 2980 1900 0 0 {name=lmo3pg lab=vonb}
C {lab_pin.sym} 3020 1930 0 1 {name=lmo3pd lab=von}
C {lab_pin.sym} 3020 1900 0 1 {name=lmo3pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2200 0 0 {name=MO3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2170 0 1 {name=lmo3nd lab=von}
C {lab_pin.sym} 2980 2200 0 0 {name=lmo3ng lab=vonb}
C {lab_pin.sym} 3020 2230 0 1 {name=lmo3ns lab=VSS}
C {lab_pin.sym} 3020 2200 0 1 {name=lmo3nb lab=VSS}
T {von = r OR rd drives vgl: the units turn on with r and turn off only after rd falls.} 3300 1860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2500 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2470 0 1 {name=lma1ps lab=VDD}
C {lab_pin.sym} 2680 2500 0 0 {name=lma1pg lab=r}
C {lab_pin.sym} 2720 2530 0 1 {name=lma1pd lab=sub}
C {lab_pin.sym} 2720 2500 0 1 {name=lma1pb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 2500 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 2470 0 1 {name=lma2ps lab=VDD}
C {lab_pin.sym} 2830 2500 0 0 {name=lma2pg lab=rd}
C {lab_pin.sym} 2870 2530 0 1 {name=lma2pd lab=sub}
C {lab_pin.sym} 2870 2500 0 1 {name=lma2pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2800 0 0 {name=MA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2770 0 1 {name=lma1nd lab=sub}
C {lab_pin.sym} 2680 2800 0 0 {name=lma1ng lab=r}
C {lab_pin.sym} 2720 2830 0 1 {name=lma1ns lab=a1n}
C {lab_pin.sym} 2720 2800 0 1 {name=lma1nb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 2800 0 0 {name=MA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 2770 0 1 {name=lma2nd lab=a1n}
C {lab_pin.sym} 2830 2800 0 0 {name=lma2ng lab=rd}
C {lab_pin.sym} 2870 2830 0 1 {name=lma2ns lab=VSS}
C {lab_pin.sym} 2870 2800 0 1 {name=lma2nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2500 0 0 {name=MA3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 1 {name=lma3ps lab=VDD}
C {lab_pin.sym} 2980 2500 0 0 {name=lma3pg lab=sub}
C {lab_pin.sym} 3020 2530 0 1 {name=lma3pd lab=su}
C {lab_pin.sym} 3020 2500 0 1 {name=lma3pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2800 0 0 {name=MA3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 1 {name=lma3nd lab=su}
C {lab_pin.sym} 2980 2800 0 0 {name=lma3ng lab=sub}
C {lab_pin.sym} 3020 2830 0 1 {name=lma3ns lab=VSS}
C {lab_pin.sym} 3020 2800 0 1 {name=lma3nb lab=VSS}
T {su = r AND rd: nk goes to IN only after rd rises (the units' channel has formed from PA) and leaves
IN as soon as r falls (before the units turn off). sub drives SVk.} 3300 2460 0 0 0.2 0.2 {}

