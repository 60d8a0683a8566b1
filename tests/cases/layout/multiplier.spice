* Layout test case: m=2 on a device (the project repeats instances instead; must fail).
.subckt unit VDD VSS IN PA VG
XM1 PA IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
.ends
