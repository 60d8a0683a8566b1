* Stand-in leaves cut off inside a subcircuit (no .ends): the script must stop.
.subckt preamp VDD VSS IN PA VBP VBN VBNC
XM1 X IN VSS VSS sg13_lv_nmos w=500u l=0.13u ng=50
R1 X PA 1k
.ends
.subckt fbarray VDD VSS IN PA SVG VG RANGE
R1 IN PA 1meg
.ends
.subckt replica VDD VSS VREF VG VBP VBN VBNC ISNK A B
XM1R Xr VREF VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
XMN1 o1 B t VSS sg13_lv_nmos w=2u l=4u ng=1
R1 Xr VREF 1k
