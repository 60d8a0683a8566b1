* Known answer: the two-pole loop of tests/cases/loop/twopole.spice, written as a resistance extraction
* writes the input device: three pieces (a stand-in VCCS subcircuit named sg13_lv_nmos, 1/3 mS each)
* with drains and sources on resistor nodes of their own and gates on one node IN__label2xt17, which a
* wire resistor joins to IN. Load 1 MOhm || 159.1549 pF at xpre_x (gm RL = 1000, pole at 1 kHz), a unity
* buffer, 1 kOhm and 79.57747 pF back to IN (pole at 2 MHz): T = 1000 / ((1 + j f/1k) (1 + j f/2M)).
* X3, a piece with its gate on IN but its drain on PA, is not the input device and keeps its gate.
* (The stand-in is not symmetric as a MOS is, so every piece here has its drain first; the tests swap
* one in the text for the split alone.) The sources' wire resistors, under 0.5 Ohm, degenerate gm by
* under 0.02 %; X3's source is on VSS itself, so its current crosses no piece's source resistor.
.subckt sg13_lv_nmos d g s b w=1u l=1u
G1 d s g s {1m/3}
.ends sg13_lv_nmos
.subckt csa_core VSS
X0 xpre_x__a_1t0 IN__label2xt17 VSS__label1xt0 VSS sg13_lv_nmos w=10u l=0.13u
X1 xpre_x__a_1t1 IN__label2xt17 VSS__label1xt1 VSS sg13_lv_nmos w=10u l=0.13u
X2 xpre_x__a_1t2 IN__label2xt17 VSS__label1xt2 VSS sg13_lv_nmos w=10u l=0.13u
X3 PA IN__label2xt3 VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 xpre_x__a_1t0 xpre_x 12.5
Rw1 xpre_x__a_1t1 xpre_x 20.1
Rw2 xpre_x__a_1t2 xpre_x 7.3
Rw3 VSS__label1xt0 VSS 0.31
Rw4 VSS__label1xt1 VSS 0.22
Rw5 VSS__label1xt2 VSS 0.44
Rw6 IN IN__label2xt17 123.4
Rw7 IN IN__label2xt3 55
RL xpre_x VSS 1meg
CL xpre_x VSS 159.1549p
E2 b VSS xpre_x VSS 1
R2 b IN 1k
C2 IN VSS 79.57747p
RP PA VSS 1k
.ends csa_core
x1 0 csa_core
