* Layout test case: a width that is no number (must fail).
.subckt unit VDD VSS IN PA VG
XM1 PA IN VSS VSS sg13_lv_nmos w=two l=1u ng=1 m=1
.ends
