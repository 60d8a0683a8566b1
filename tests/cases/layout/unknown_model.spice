* Layout test case: a device whose model the script cannot draw (must fail).
.subckt unit VDD VSS IN PA VG
XQ1 PA IN VSS npn13G2 nx=1
.ends
