* Layout test case: input.spice with the input device named XM2, so that the script does not find
* Xpre_XM1 and draws it in a general row, unstrapped: IN and VSS keep their labels at their columns' tops.
.subckt pre VSS IN X
XM2 X IN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=10 m=1
.ends
.subckt rep VSS VREF XR
XM1R XR VREF VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3 m=1
.ends
.subckt inrow VSS IN X VREF XR
Xpre VSS IN X pre
Xrep VSS VREF XR rep
.ends
