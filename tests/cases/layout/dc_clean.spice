* DC-path test case (layout/dc_paths.py): the nets of dc_floating.spice, each given a DC path; no
* net floats. mid by an R to B, g by an R to VDD, p's cmim between IN and VSS, i2 by an R to VSS,
* q as the rppd's end (bn on VSS).
.subckt pair A B
C1 A mid 1p
C2 mid B 1p
R1 mid B 1meg
.ends
.subckt dut VDD VSS IN OUT
X1 IN OUT pair
XM1 OUT g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Rg g VDD 10k
XC1 IN VSS cap_cmim w=7e-6 l=7e-6 m=1
R1 i1 i2 1k
C3 i1 VSS 1p
R3 i2 VSS 1k
XM2 d2 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 VDD IN VDD w sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 IN r1 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
R2 r1 r2 2.5meg
XR2 r2 q VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
