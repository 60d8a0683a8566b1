* Refused: the input device's pieces have their gates on two nodes (X2 on IN__label2xt3), so one probe
* would join them.
.subckt sg13_lv_nmos d g s b w=1u l=1u
G1 d s g s {1m/3}
.ends sg13_lv_nmos
.subckt csa_core VSS
X0 xpre_x__a_1t0 IN__label2xt17 VSS__label1xt0 VSS sg13_lv_nmos w=10u l=0.13u
X1 xpre_x__a_1t1 IN__label2xt17 VSS__label1xt1 VSS sg13_lv_nmos w=10u l=0.13u
X2 xpre_x__a_1t2 IN__label2xt3 VSS__label1xt2 VSS sg13_lv_nmos w=10u l=0.13u
X3 PA IN__label2xt3 VSS__label1xt2 VSS sg13_lv_nmos w=1u l=0.13u
Rw0 xpre_x__a_1t0 xpre_x 12.5
Rw1 xpre_x__a_1t1 xpre_x 20.1
Rw2 xpre_x__a_1t2 xpre_x 7.3
Rw3 VSS__label1xt0 VSS 3.1
Rw4 VSS__label1xt1 VSS 2.2
Rw5 VSS__label1xt2 VSS 4.4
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
