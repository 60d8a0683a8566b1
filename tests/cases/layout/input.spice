* Layout test case: the input row alone. The preamp's input device Xpre_XM1 (10 fingers of 10 um,
* drain X, gate IN, source VSS) is strapped by layout/csa_core.py: IN's label on a Metal4 pad of its
* gate strap, VSS's on the VSS column where the source plate (up to TopMetal2) joins it. The replica's
* input device Xrep_XM1R beside it is not strapped.
.subckt pre VSS IN X
XM1 X IN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=10 m=1
.ends
.subckt rep VSS VREF XR
XM1R XR VREF VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3 m=1
.ends
.subckt inrow VSS IN X VREF XR
Xpre VSS IN X pre
Xrep VSS VREF XR rep
.ends
