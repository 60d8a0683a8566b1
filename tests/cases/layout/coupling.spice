* Layout test case for layout/coupling.py: wiring capacitors as signoff extract writes them.
* Known answers (fF): xfb_r to IN 0.3 + 0.9 = 1.2 (written in both orders), to PA 0.2, to SVG 0.05;
* xfb_su to IN 0.4, to PA 0.7 (in p); xfb_vonb to IN 0.45 + 0.04 = 0.49; xfb_sub nothing (0).
* Not logic nets: xfb_vgl (the units' gate line, 5 fF to IN) and xfb_mf0_1 (a unit's inner node, 3 fF).
* At 0.5 fF: over are xfb_r to IN and xfb_su to PA only.
.subckt csa_core VDD VSS IN PA SVG RANGE
Cw0 IN xfb_r 3e-16
Cw1 xfb_r IN 0.9f
Cw2 PA xfb_r 2e-16
Cw3 xfb_r SVG 5e-17
Cw4 xfb_su IN 4e-16
Cw5 PA xfb_su 0.0007p
Cw6 xfb_vonb IN 4.5e-16
Cw7 IN xfb_vonb 4e-17
Cw8 xfb_vgl IN 5e-15
Cw9 IN xfb_mf0_1 3e-15
Cw10 xfb_sub VSS 2e-15
Cw11 IN PA 5e-15
.ends
