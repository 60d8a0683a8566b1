v {xschem version=3.4.5 file_version=1.2
* groupstrip preamp: NMOS-input folded cascode with a regulated PMOS cascode and a
* cascoded low-Vdsat NMOS sink under PA. IN is the strip (DC-coupled), PA the output.
* VBP: the bias block sinks 10 uA from this diode line; VBN: it sources 10 uA into it.
* VBNC is the sink cascode's gate, regulated by MBN (a gain-boosted cascode), shared with the replica. Every device is labelled by
* net name at its pins; sizes and reasons are beside each device.
}
G {}
K {}
V {}
S {}
E {}
T {groupstrip preamp: 4.37 mA in the input device, 0.3 mA in the cascode branch, both cascodes regulated} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=IN}
C {opin.sym} 200 -60 0 0 {name=p4 lab=PA}
C {iopin.sym} 200 -120 0 0 {name=p5 lab=VBP}
C {iopin.sym} 200 -90 0 0 {name=p6 lab=VBN}
C {iopin.sym} 400 -120 0 0 {name=p7 lab=VBNC}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=750u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1d lab=X}
C {lab_pin.sym} 80 100 0 0 {name=l1g lab=IN}
C {lab_pin.sym} 120 130 0 1 {name=l1s lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l1b lab=VSS}
T {M1 input: 750u/0.13u, 75 fingers of 10u. 5.8 uA/um puts IN at 0.445 V (tt), 0.370 (fast_hot),
0.515 (slow_cold) (func bench, 20 pF): the short L has the highest threshold, which keeps PA above the sink floor.
4.37 mA (MP's 4.67 less the 0.3 mA sink): for the white noise, and for the high range's closed loop at
50 pF, whose speed sets the range ratio's ballistic deficit (at 2.2 mA the ratio was 3 % lower).} 160 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MP l=1u w=1400u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=lpS lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=lpG lab=vbpf}
C {lab_pin.sym} 120 430 0 1 {name=lpD lab=X}
C {lab_pin.sym} 120 400 0 1 {name=lpB lab=VDD}
T {MP source of X: 1400u/1u, 467 x MPD, 4.67 mA. gm/ID about 7 (strong inversion) keeps its noise
current small against M1's; Vdsat about 0.28 V inside VDD - X = 0.4..0.5 V. At 1125u (3.45 mA in M1)
the range ratio at 50 pF sat 0.25 % lower (fast_hot, nominal): the high range's loop is the slower.} 160 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MPD l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=lpdS lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=lpdG lab=VBP}
C {lab_pin.sym} 120 730 0 1 {name=lpdD lab=VBP}
C {lab_pin.sym} 120 700 0 1 {name=lpdB lab=VDD}
T {MPD diode of the 10 uA line: 3u/1u, the unit of MP.} 160 660 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RFP w=0.5e-6 l=961e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=lrfpP lab=VBP}
C {lab_pin.sym} 900 130 0 1 {name=lrfpM lab=vbpf}
T {RFP with CFP: 500 kOhm, 40 pF, 8 kHz low-pass on MP's gate. Without it the diode's noise,
through the 375:1 mirror, is 6 nV/rtHz at IN, ten times M1's; and RFP's own 91 nV/rtHz must be
filtered well below the shaper's 1..10 MHz band (at 10 pF it still gave 0.45 nV/rtHz at IN).} 960 60 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CFP model=cap_cmim w=163e-6 l=163e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=lcfp0 lab=VDD}
C {lab_pin.sym} 900 430 0 1 {name=lcfp1 lab=vbpf}
T {CFP 40 pF from MP's gate to its source rail: supply noise stays common to both.} 960 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MC l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=lcS lab=X}
C {lab_pin.sym} 80 1000 0 0 {name=lcG lab=vbc}
C {lab_pin.sym} 120 1030 0 1 {name=lcD lab=PA}
C {lab_pin.sym} 120 1000 0 1 {name=lcB lab=VDD}
T {MC folded cascode: 400u/0.5u at 0.3 mA, near weak inversion (gm 4.5 mS): its pole at X
(about 2 pF) stays above the loop's crossing; VSD about 0.35 V. At 0.15 mA the branch slewed on a
full-scale low-range hit at slow_cold (0.1 mA into about 20 pF at PA): PA overshot by 40 % and the
low range's INL was 1.6 % (lo bench, slow_cold, 20 pF).} 160 960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MA l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=laS lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=laG lab=X}
C {lab_pin.sym} 120 1330 0 1 {name=laD lab=vbc}
C {lab_pin.sym} 120 1300 0 1 {name=laB lab=VDD}
T {MA regulates MC's gate (gain about 30): M1's short channel leaves X at only 0.46 kOhm, and
a plain cascode gave 60 dB. Its VSG sets X = VDD - 0.4 V, room for MP. 160u/1u at 40 uA: MA's noise
reaches IN divided only by gm1 x 0.46 kOhm (about 17), so at 5 uA it was 13 % of the output noise.} 160 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MAS l=2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=lasD lab=vbc}
C {lab_pin.sym} 80 1600 0 0 {name=lasG lab=vbnf}
C {lab_pin.sym} 120 1630 0 1 {name=lasS lab=VSS}
C {lab_pin.sym} 120 1600 0 1 {name=lasB lab=VSS}
T {MAS, MA's load: 320u/2u, 4 x MSD's 80u, so 40 uA; its gate on the filtered line, as the bias
line's noise reaches vbc through it.} 160 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MCN l=0.5u w=1200u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=lcnD lab=PA}
C {lab_pin.sym} 880 700 0 0 {name=lcnG lab=VBNC}
C {lab_pin.sym} 920 730 0 1 {name=lcnS lab=S}
C {lab_pin.sym} 920 700 0 1 {name=lcnB lab=VSS}
T {MCN sink cascode: 1200u/0.5u, deep weak inversion: the model's Vdsat is 0.13 V at fast_hot (0.145 V
at 400u), and PA's full-scale bottom there is 0.295 V over S at 0.15 V. Its gate is driven by MBN, so
its low gm/gds (13 at L = 0.5 um) is multiplied by MBN's gain. A single long sink gave only 8 kOhm.} 960 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MS l=2u w=2400u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=lsD lab=S}
C {lab_pin.sym} 880 1000 0 0 {name=lsG lab=vbnf}
C {lab_pin.sym} 920 1030 0 1 {name=lsS lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=lsB lab=VSS}
T {MS sink: 2400u/2u, 30 x MSD, 0.3 mA in deep weak inversion (Vdsat 0.14 V at fast_hot, 0.15 V at
1200u), so S can sit at 0.15 V there with PA's full-scale bottom still over MCN's Vdsat.} 960 960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MSD l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=lsdD lab=VBN}
C {lab_pin.sym} 880 1300 0 0 {name=lsdG lab=VBN}
C {lab_pin.sym} 920 1330 0 1 {name=lsdS lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=lsdB lab=VSS}
T {MSD diode of the 10 uA line into VBN: 80u/2u, MS's unit (MS is 30 of it).} 960 1260 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RFN w=0.5e-6 l=961e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1570 0 1 {name=lrfnP lab=VBN}
C {lab_pin.sym} 900 1630 0 1 {name=lrfnM lab=vbnf}
T {RFN with CFN: 500 kOhm, 40 pF on MS's and MAS's gates, for the same reason as RFP.} 960 1560 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 1900 0 0 {name=CFN model=cap_cmim w=163e-6 l=163e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1870 0 1 {name=lcfn0 lab=vbnf}
C {lab_pin.sym} 900 1930 0 1 {name=lcfn1 lab=VSS}
T {CFN 40 pF, the filtered line to VSS.} 960 1860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MPB l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=lpbS lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=lpbG lab=VBP}
C {lab_pin.sym} 1720 130 0 1 {name=lpbD lab=VBNC}
C {lab_pin.sym} 1720 100 0 1 {name=lpbB lab=VDD}
T {MPB: four MPD units (4 x 3u/1u), 40 uA: MBN's load. MBN's gm at 40 uA, 1.0 mS (op, tt), against
about 1 pF on VBNC keeps the boosting loop well above the preamp loop's 30 MHz crossing.} 1760 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MBN l=1u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=lbnD lab=VBNC}
C {lab_pin.sym} 1680 400 0 0 {name=lbnG lab=S}
C {lab_pin.sym} 1720 430 0 1 {name=lbnS lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=lbnB lab=VSS}
T {MBN regulates the sink cascode (gain 30 at tt, 23 at fast_hot, op runs): it holds S at its own VGS, 140u/1u at 40 uA, deep
weak inversion: S = 0.15 V at fast_hot (MS 9 mV over its Vdsat), 0.27 V at slow_cold, where PA sits
0.5 V high. S tracks the NMOS threshold as IN's level (M1's VGS) does, so PA - S holds 0.2 V over the
corners (op runs at tt, slow_cold, fast_hot, ff_low_hot). Replaces a diode plus 24 kOhm, whose
current x resistance spread put S at 0.185 V at fast_hot and MCN 19 mV from triode, and the preamp
at 66 dB; regulated, 73 dB there with PA at its full-scale bottom (loop bench).} 1760 360 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1700 1000 0 0 {name=CVBC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=lcvbc0 lab=VDD}
C {lab_pin.sym} 1700 1030 0 1 {name=lcvbc1 lab=vbc}
T {CVBC 2 pF on MC's gate: keeps the regulating loop (MA) near 35 MHz, under the preamp loop's
crossing. With MA at 40 uA and no capacitor the low range at 20 pF had 34 deg of phase margin
(loop bench, tt); with 2 pF it has 67 deg.} 1760 960 0 0 0.2 0.2 {}

