* DC-path test case (layout/dc_paths.py): six nets with no DC path to a port, each known by hand:
*   X1/mid  caps only, inside an instance (a series pair of C)
*   g       a MOS gate and nothing else
*   p       a cmim with both plates on it, like a dummy whose plates reach nothing
*   i1, i2  joined to each other by an R, and to the rest by a C only
*   q       an rppd's bn and nothing else (bn is capacitive)
* Every other net is held: d2 by M2's channel to VSS, w by M3's junctions, t by a 1e15 Ohm tie to
* ground (noted), r1 and r2 through the rppd's ends to IN and OUT.
.subckt pair A B
C1 A mid 1p
C2 mid B 1p
.ends
.subckt dut VDD VSS IN OUT
X1 IN OUT pair
XM1 OUT g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 p p cap_cmim w=7e-6 l=7e-6 m=1
R1 i1 i2 1k
C3 i1 VSS 1p
XM2 d2 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 VDD IN VDD w sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Rtie t 0 1e15
C4 t IN 1f
XR1 IN r1 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
R2 r1 r2 2.5meg
XR2 r2 OUT q rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
