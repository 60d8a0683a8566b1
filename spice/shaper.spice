* groupstrip shaper: stage 1 and the MFB biquad
.include ../build/opamp.spice

.subckt shaper VDD VSS SVG S1 SH VREF VSH0 ISNK_OP1 ISNK_OP2
* VREF filter, 8 kHz
* VREF's noise reaches S1 with the gain (Cpz + C1)/C1 = 9, so RVF is 1 MOhm: at 200 kOhm and 4 pF its
* own noise matched the op-amp's at 3 MHz.
XRVF VREF vreff VSS rppd w=0.5e-6 l=1923e-6 m=1 b=0
XCVF vreff VSS cap_cmim w=115.4e-6 l=115.4e-6 m=1

* stage 1: S1 = G*Q/C1 * exp(-t/(R1*C1)), G = Cpz/Cf = 2 (high range) or 0.5 (low)
* R1 96 kOhm and C1 0.50 pF: the real pole, 48 ns. R1's noise reaches the input divided by G.
* The loop's feedback factor is only C1 over all of SVG's capacitance, about 0.075, and it settles as a
* pole pair whose Q goes as sqrt(C_SVG/(C1 * 2 pi GBW * R1 C1)). The op-amp's GBW keeps that pair
* damped with slow transistors and fast passives, or the pulse gets a lobe past its baseline.
X1 VDD VSS vreff SVG S1 ISNK_OP1 opamp
XR1 S1 SVG VSS rppd w=0.5e-6 l=189.04e-6 m=1 b=0
XC1 S1 SVG cap_cmim w=18.26e-6 l=18.26e-6 m=1

* biquad: gain -RF/RIN = -2.00, f0 = 1/(2 pi sqrt(RF RB CA CB)) = 4.54 MHz, Q 0.52
* RIN 7.66 kOhm, CA 4.0 pF, RF 15.3 kOhm, RB 39.7 kOhm, CB 0.51 pF; the rppd are 1 um wide, so the
* gain follows a ratio of lengths. f0 and R1*C1 centre the 5-100 % peaking time over the corners, and the
* gain the 50 fC and 200 fC peaks.
XRIN S1 na VSS rppd w=1e-6 l=29.53e-6 m=1 b=0
XCA na VSS cap_cmim w=51.6e-6 l=51.6e-6 m=1
XRF na SH VSS rppd w=1e-6 l=59.22e-6 m=1 b=0
XRB na nb VSS rppd w=1e-6 l=154.29e-6 m=1 b=0
XCB nb SH cap_cmim w=18.3e-6 l=18.3e-6 m=1
X2 VDD VSS vref2 nb SH ISNK_OP2 opamp

* biquad reference: VREF2 = (VSH0 + 2.00 VREF) / 3.00, so SH rests at VSH0
* RDA 195 kOhm from VSH0, RDB 98 kOhm from VREF itself: a DC current through RVF would move stage 1's
* reference away from IN's level.
XRDA VSH0 vref2 VSS rppd w=0.5e-6 l=384.1e-6 m=1 b=0
XRDB VREF vref2 VSS rppd w=0.5e-6 l=192.3e-6 m=1 b=0
* CD 40 pF: an overload saturates the biquad's op-amp, whose input pair then couples charge into VREF2,
* and the residue after it goes as 1/CD squared. It also filters the divider's noise to 60 kHz.
XCD vref2 VSS cap_cmim w=163e-6 l=163e-6 m=1
.ends shaper
