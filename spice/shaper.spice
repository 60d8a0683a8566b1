* groupstrip shaper: stage 1 (charge amplifier with R1 || C1, its virtual ground SVG takes the
* pole-zero cells' current) and an inverting multiple-feedback biquad (complex pole pair).
* Hand-written level over the xschem leaf opamp; devices here are the kit's rppd and cmim.
*
* Ports: VDD VSS; SVG (virtual ground); S1 (stage-1 output); SH (shaper output, falls with a
* hit); VREF (from the replica: IN's DC level); VSH0 (from the output buffer's replica: where SH
* must rest); ISNK_OP1, ISNK_OP2 (bias lines, 10 uA each).
*
* Stage 1: a charge G*Q drawn from SVG gives S1 = G*Q/C1 * exp(-t/(R1*C1)): G = Cpz/Cf is 2 (high
* range) or 0.5 (low) and C1 = 0.5 pF, so full scale (100 fC or 400 fC) is 0.4 V at S1 (0.3 V in fact:
* stage 1's own loop and the preamp's rise take their share); R1*C1 = 45 ns, the shaper's real pole.
* (Cpz was 8 pF and C1 1 pF: halving both keeps S1's swing and lightens PA, which speeds the high
* range's preamp loop; see fbarray.)
* Biquad: DC gain -RF/RIN = -1.925, f0 = 1/(2*pi*sqrt(RF*RB*CA*CB)) = 4.95 MHz, Q = 0.51 as designed.
* With ideal op-amps, 50 ns, 4.5 MHz and Q = 0.7 gave 72 ns of 5-100 % peaking and no lobe; the real
* op-amps and the preamp's rise added about 16 ns (hi bench, tt, 20 pF: 88 ns), and the op-amps' finite
* bandwidth raised the biquad's Q, which left a 7 % negative lobe 240 ns after the peak (mm bench,
* tt). So the poles are 45 ns and 4.95 MHz with Q = 0.5 designed (mm bench, tt, no mismatch: lobe
* under 0.01 %), which centres the peaking time's spread over the corners (57-88 ns at 5.1 MHz), and
* the gain, 2.12, centred the gain's spread (2.81-3.42 mV/fC at 2.16). With the op-amp's level-shifted
* mirror (R13) the 50 fC / 200 fC peaks rose 2 % at fast_hot only (func bench, 20 pF: 172.6 mV against
* 172.5); RIN was raised to RF / 2.05 (RIN is not in f0; Q 0.5 to 0.51): 133.4 mV at slow_cold, 50 pF,
* and 168.8 mV at fast_hot, 20 pF. With Cpz and C1 halved the peaks rose 3.5 % (the faster preamp
* loses less to ballistic deficit): RIN to RF / 1.97 centred them at the locked corners, and to
* RF / 1.925 over the crossings too (tools/crossings.py: at 1.97 the 20 pF peaks read 134.6 mV at
* ff_slowpass and 173.4 mV at ss_fastpass, against 127.5..172.5).
* DC: SH = VREF2 - 1.925 * (S1 - VREF2) with S1 resting at VREF. VREF2 is the divider
* (VSH0 * RDB + VREF * RDA) / (RDA + RDB) with RDA/RDB = RF/RIN, so SH rests at VSH0.
.include ../build/opamp.spice

.subckt shaper VDD VSS SVG S1 SH VREF VSH0 ISNK_OP1 ISNK_OP2
* VREF is filtered before stage 1's (+) input: its noise reaches S1 with the gain (Cpz + C1)/C1 = 9.
XRVF VREF vreff VSS rppd w=0.5e-6 l=1923e-6 m=1 b=0
* RVF 1 MOhm with CVF 20 pF: 8 kHz. At 200 kOhm and 4 pF (200 kHz) RVF's own noise was still
* 4 nV/rtHz at 3 MHz, as large as the op-amp's.
XCVF vreff VSS cap_cmim w=115.4e-6 l=115.4e-6 m=1
* stage 1: R1 90 kOhm (rppd 0.5 um x 173 um), C1 0.5 pF; R1's noise reaches the input divided by G
X1 VDD VSS vreff SVG S1 ISNK_OP1 opamp
XR1 S1 SVG VSS rppd w=0.5e-6 l=173e-6 m=1 b=0
XC1 S1 SVG cap_cmim w=18.26e-6 l=18.26e-6 m=1
* biquad: RIN 7.32 kOhm, CA 4 pF, RF 14.08 kOhm, RB 36.71 kOhm, CB 0.5 pF (rppd 1 um wide, so the
* gain RF/RIN is a ratio of lengths)
XRIN S1 na VSS rppd w=1e-6 l=28.16e-6 m=1 b=0
XCA na VSS cap_cmim w=51.6e-6 l=51.6e-6 m=1
XRF na SH VSS rppd w=1e-6 l=54.2e-6 m=1 b=0
XRB na nb VSS rppd w=1e-6 l=141.2e-6 m=1 b=0
XCB nb SH cap_cmim w=18.3e-6 l=18.3e-6 m=1
X2 VDD VSS vref2 nb SH ISNK_OP2 opamp
* CD 40 pF: the divider's 65 kOhm (33 nV/rtHz) filtered to 60 kHz, and the biquad's (+) input held
* against the charge that its input pair couples into it (at 2 pF it cost 15 % of the gain). An overload
* saturates the biquad's op-amp: its tail follows INN and the pair's gate capacitance moves VREF2, which
* the divider lets leak during the saturation and must then restore (design review, finding R18). The
* residue goes as 1/CD squared while the leak is slow: at 20 pF a 50 fC hit 2 us after 1 pC read 2.98 %
* high (overload bench, tt, 20 pF; VREF2 moved 44 mV), at 40 pF 1.75 % (25 mV).
* VREF2 = (VSH0 + 1.925 VREF) / 2.925: RDA 193 kOhm from VSH0, RDB 100 kOhm from VREF itself (a DC
* current through the filter RVF would move stage 1's reference away from IN's level)
XRDA VSH0 vref2 VSS rppd w=0.5e-6 l=370.2e-6 m=1 b=0
XRDB VREF vref2 VSS rppd w=0.5e-6 l=192.3e-6 m=1 b=0
XCD vref2 VSS cap_cmim w=163e-6 l=163e-6 m=1
.ends shaper
