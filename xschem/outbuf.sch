v {xschem version=3.4.5 file_version=1.2
* groupstrip outbuf: PMOS source follower from SH to OUT, bulk to source, with its PMOS
* current source; OUT drives the next stage (a switch and a 2 pF sampling capacitor).
* A 1:20 replica of the follower sits under a 15 kOhm rppd from VDD: its gate-drain node
* VSH0 is where SH must rest for OUT to rest 0.15 V under VDD. The shaper turns VSH0 into
* its biquad's reference (VREF2).
* ISNK: the bias block sinks 10 uA from this diode line; ISRC: it sources 10 uA into it.
}
G {}
K {}
V {}
S {}
E {}
T {groupstrip outbuf (first cut): follower 0.2 mA, replica 10 uA} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=SH}
C {opin.sym} 200 -120 0 0 {name=p4 lab=OUT}
C {opin.sym} 200 -90 0 0 {name=p5 lab=VSH0}
C {iopin.sym} 200 -60 0 0 {name=p6 lab=ISNK}
C {iopin.sym} 400 -120 0 0 {name=p7 lab=ISRC}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MF l=0.3u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=lfs lab=OUT}
C {lab_pin.sym} 80 100 0 0 {name=lfg lab=SH}
C {lab_pin.sym} 120 130 0 1 {name=lfd lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=lfb lab=OUT}
T {MF follower: 400u/0.3u at 0.2 mA (0.5 uA/um, weak inversion): VSG about 0.42 V, the least that
keeps SH's rest, VDD - 0.15 - VSG, high enough for a 0.3 V pulse above the op-amp's floor at 1.14 V.
At 200u, SH reached 0.21 V at slow_cold, the op-amp's floor, and the low range's INL was 1.6 %.
Bulk to source: no body effect, gain near 1. Output resistance about 200 Ohm against 2 pF.} 160 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MFS l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=lfss lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=lfsg lab=ISNK}
C {lab_pin.sym} 120 430 0 1 {name=lfsd lab=OUT}
C {lab_pin.sym} 120 400 0 1 {name=lfsb lab=VDD}
T {MFS current source: 400u/0.5u, 20 x MFD, 0.2 mA at 0.5 uA/um (weak inversion): Vdsat about
0.1 V, inside the 0.15 V that OUT leaves it at rest.} 160 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MFD l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=lfds lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=lfdg lab=ISNK}
C {lab_pin.sym} 120 730 0 1 {name=lfdd lab=ISNK}
C {lab_pin.sym} 120 700 0 1 {name=lfdb lab=VDD}
T {MFD diode of the 10 uA line: 20u/0.5u.} 160 660 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RO w=1e-6 l=57.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=lroP lab=VDD}
C {lab_pin.sym} 900 130 0 1 {name=lroM lab=Sr}
T {RO 15 kOhm: 10 uA x 15 kOhm = 0.15 V, OUT's distance under VDD.} 960 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MFR l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=lfrs lab=Sr}
C {lab_pin.sym} 880 400 0 0 {name=lfrg lab=VSH0}
C {lab_pin.sym} 920 430 0 1 {name=lfrd lab=VSH0}
C {lab_pin.sym} 920 400 0 1 {name=lfrb lab=Sr}
T {MFR replica follower: 20u/0.3u at 10 uA, MF's current density, bulk to source, gate to drain:
VSH0 = VDD - 0.15 V - VSG(MF).} 960 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MNS l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=lnsd lab=ns}
C {lab_pin.sym} 880 700 0 0 {name=lnsg lab=nd}
C {lab_pin.sym} 920 730 0 1 {name=lnss lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=lnsb lab=VSS}
T {MNS: 10 uA through the replica, a copy of MND; its drain held at MND's level by MNSC.} 960 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MND l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=lndd lab=nd}
C {lab_pin.sym} 880 1000 0 0 {name=lndg lab=nd}
C {lab_pin.sym} 920 1030 0 1 {name=lnds lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=lndb lab=VSS}
T {MND diode of the 10 uA line into ISRC (under MNDC): 40u/2u.} 960 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MNSC l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=lnscd lab=VSH0}
C {lab_pin.sym} 1480 700 0 0 {name=lnscg lab=ISRC}
C {lab_pin.sym} 1520 730 0 1 {name=lnscs lab=ns}
C {lab_pin.sym} 1520 700 0 1 {name=lnscb lab=VSS}
T {MNSC cascode of MNS, 40u/1u: MNS's drain sits at MND's VGS, so the replica carries MND's 10 uA; with its drain
0.3 V above MND's, the LV NMOS's output conductance gave 12.3 uA at tt and OUT rested 0.15 to 0.31 V under VDD.
VSH0 keeps VGS(MND) + Vdsat(MNSC) + 0.1 V at every corner.} 1560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNDC l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=lndcd lab=ISRC}
C {lab_pin.sym} 1480 1000 0 0 {name=lndcg lab=ISRC}
C {lab_pin.sym} 1520 1030 0 1 {name=lndcs lab=nd}
C {lab_pin.sym} 1520 1000 0 1 {name=lndcb lab=VSS}
T {MNDC diode over MND, as MNSC: its gate line ISRC biases MNSC, so MNS and MND see the same VDS.} 1560 960 0 0 0.2 0.2 {}
