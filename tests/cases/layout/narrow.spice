* Layout test case: MOS fingers under 1 um (0.15, 0.3 and 0.5 um, the short and the long kinds), and a
* dummy switch whose drain and source are one net. Each MOS has three Metal2 islands of its own (source
* bar, drain bar, the gate's pin pad) and each of the two tap rings one (its pin): 14 in all. A source bar
* that touches its drain bar (a short on the 0.15 to 0.5 um fingers) leaves fewer.
.subckt narrow VDD VSS A B C
XN1 A B VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 m=1
XN2 A C B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 B A VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XD1 C A C VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
