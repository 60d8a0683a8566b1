* Stand-in leaves whose preamp has no device with drain X, gate IN and source VSS (the input
* device, which the loop bench finds by its nets): the script must stop.
.subckt preamp VDD VSS IN PA VBP VBN VBNC
XM1 Y IN VSS VSS sg13_lv_nmos w=500u l=0.13u ng=50
R1 Y PA 1k
.ends
.subckt fbarray VDD VSS IN PA SVG VG RANGE
R1 IN PA 1meg
.ends
.subckt replica VDD VSS VREF VG VBP VBN VBNC ISNK A B
XM1R Xr VREF VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMN1 o1 B t VSS sg13_lv_nmos w=2u l=4u ng=1
R1 Xr VREF 1k
.ends
.subckt bias VDD VSS isnk_pa isnk_pc isrc_pa isnk_rep isnk_op1 isnk_op2 isnk_out isrc_out
XMN2 n2 n1 nr VSS sg13_lv_nmos w=80u l=2u ng=16
.ends
.subckt opamp VDD VSS INP INN OUT ISNK
R1 INN OUT 1k
.ends
.subckt outbuf VDD VSS SH OUT VSH0 ISNK ISRC
R1 SH OUT 1k
.ends
