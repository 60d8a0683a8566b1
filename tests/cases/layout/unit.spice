* Layout test case: one cmim unit and one five-device unit (in the cap array and unit rows), a cap
* split in two (81.5 um side, over MIM.g), a bent and a straight rppd, PMOS in two wells.
.subckt fbsub VSS IN PA VG
XCF0 IN PA cap_cmim w=36.46e-6 l=36.46e-6 m=1
XMF0a PA VG mf0_1 VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMF0b mf0_1 VG mf0_2 VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMF0c mf0_2 VG mf0_3 VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMF0d mf0_3 VG mf0_4 VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMF0e mf0_4 VG IN VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
.ends
.subckt unit VDD VSS IN PA VG
Xfb VSS IN PA VG fbsub
XCFR VDD VG cap_cmim w=81.5e-6 l=81.5e-6 m=1
XRREF PA VG VSS rppd w=0.5e-6 l=288e-6 m=1 b=0
XRB IN VSS VSS rppd w=1e-6 l=92e-6 m=1 b=0
XMC PA VG IN VDD sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XMI1N VG IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSF VSS IN VG VG sg13_lv_pmos w=8u l=0.3u ng=2 m=1
.ends
