# groupstrip-frontend: datasheet

## 1. What it is

One channel of a cathode-strip chamber readout chip on IHP SG13G2 (LV MOS, rppd resistors, MIM
capacitors): a charge-sensitive preamplifier with a triode-FET continuous reset and pole-zero
cancellation, a first-order shaper stage and a complex-pole biquad, and a source-follower output
that drives the next stage's sampling capacitor. OUT falls with a hit; the peak comes about 75 ns
after it (5 to 100 %). Two charge ranges, chosen by a pin: 3.0 mV/fC to 100 fC (high range) and
0.75 mV/fC to 400 fC (low range). For strips of 20 to 50 pF hit at rates near 600 kHz.

Every figure below names its run and its netlist: "extracted" is the transistor channel with the
drawn core (preamplifier, feedback array, replica) from its extraction (Magic, capacitance only,
fingers joined), the bias block, op-amps and output buffer as schematics; "model" is the Verilog-A
model of section 10 with the parameters fitted at that corner. Corners: tt (1.20 V, 27 C), slow_cold
(ss, 1.14 V, -20 C, resistors and capacitors wcs), fast_hot (ff, 1.26 V, 85 C, bcs).

## 2. Ports

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V; about 6 mA at rest (7.2 mW at tt) |
| VSS | supply | ground, the substrate |
| IN | input | the strip (20 to 50 pF to VSS, DC-coupled); a virtual ground resting at about 0.45 V (0.37 V fast_hot, 0.52 V slow_cold); positive charge in (current into the pin) |
| RANGE | input, CMOS | 0 (VSS): high range, 3.0 mV/fC to 100 fC; 1 (VDD): low range, 0.75 mV/fC to 400 fC. Load a few fF (a minimum inverter); benches drive it through 1 kOhm with 1 ns edges. A change from the low to the high range can put a few fC into IN: with the extraction's fingers as drawn it moves OUT up by 16 to 26 mV (a pulse of the sign opposite to a hit, about 7 fC at IN), back within 3 mV in 0.2 to 0.3 us; no hit is taken within 1.5 us of a change (section 4 gives the step on the finger-joined netlist) |
| OUT | output | rests at 1.02 to 1.03 V (0.12 V under VDD at slow_cold, 0.24 V at fast_hot), falls with a hit; drives a 2 pF sampling capacitor through a switch; the lowest level is about 0.35 to 0.47 V (an overload) |

## 3. Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.14 to 1.26 V, free of ripple in the shaper's band (about 1 to 10 MHz): ripple there reaches OUT amplified, as a charge at IN would (VDD to OUT +8 dB at 1 MHz and +12 to +14 dB at 5 MHz, high range, 20 pF), so 1 mV of ripple reads like a hit of 1 to 2 fC |
| temperature | -20 to 85 C |
| strip capacitance | 20 to 50 pF |
| load at OUT | 2 pF through a transmission gate (the benches' load) |
| mean hit rate | up to about 600 kHz (section 8) |
| charge | to 100 fC (high range) or 400 fC (low range); 1 pC (10 times full scale) recovers within 2 us to 3 % (overload row) |

## 4. Results

From `signoff run signoff/groupstrip.toml` in CI (fresh clone, empty HOME, 2026-12-23, 29 min 6 s; SIGNOFF PASS on both configurations), extracted, every row at every corner
(tt, slow_cold, fast_hot) and, where the row names one, at 20 and 50 pF; mismatch rows over 30
fixed-seed samples a corner (mean -/+ 3 sigma, or sigma). Minimum and maximum over the corners,
strips and samples; "typ" is tt (both strips where the row has two). Only SIGNOFF PASS is signed off:
the run's verdict is in README.md.

| quantity | condition | min | typ | max | limit | unit |
|---|---|---|---|---|---|---|
| gain, high range | best line to 100 fC | 2.685 | 2.952..2.973 | 3.309 | 2.55..3.45 | mV/fC |
| gain, low range | best line to 400 fC | 0.674 | 0.740..0.741 | 0.824 | 0.6375..0.8625 | mV/fC |
| INL, high / low | to full scale, share of full scale | 0.08 / 0.08 | 0.11..0.12 / 0.12 | 0.22 / 0.19 | 1 | % |
| peaking time, high / low | 5 to 100 %, half scale | 60.0 / 59.8 | 73.4..74.3 / 73.1 | 89.7 / 88.2 | 56.25..93.75 | ns |
| range gain ratio | mean -/+ 3 sigma | 3.969 | 3.981..4.027 | 4.027 | 3.92..4.08 | |
| undershoot after full scale, high / low | mean -/+ 3 sigma | 0.003 / 0.013 | 0.003..0.027 / 0.016..0.034 | 0.031 / 0.101 | 1 (stretch 0.3) | % |
| the same at -20 C, tt and ff, 1.14 and 1.26 V | mean -/+ 3 sigma, 12 samples | -0.005 / 0.009 | | 0.030 / 0.040 | 1 | % |
| output baseline, sigma over mismatch | at rest | 6.3 | 6.8 | 7.2 | 15 | mV |
| ENC, high range, 20 pF | .noise estimate | 1029 | 1106 | 1211 | 1500 (stretch 1000) | e rms |
| half scale 400 ns after full scale, high / low | amplitude error | 0.67 / 0.71 | 0.89..1.07 / 1.00..1.02 | 1.07 / 2.25 | 3 | % |
| the same, low range, fast_hot at 1.14 V | | | | 0.85 | 3 | % |
| 50 fC 2 us after 1 pC, high range | amplitude error | 1.39 | 1.70..2.19 | 2.19 | 3 | % |
| RANGE edge with no hit: jump, rise / fall | finger-joined netlist | -1.7 / -5.9 | -1.5 / -4.7..-4.2 | 5.4 / -3.3 | +-15 | mV |
| RANGE edge: settling within 3 mV | finger-joined netlist | 0 | 0..0.87 | 0.87 | 1.5 | us |
| power | tt | | 7.24 | | 8 | mW |
| start-up, 1 us and 100 us supply ramps: gain of a 50 fC hit | hit 200 us after the ramp's end (60 us after it the channel has not settled) | 2.698 | 2.968..2.969 | 3.312 | 2.55..3.45 | mV/fC |
| replica servo error A - B after start-up | mean of the 20 us before that hit | -0.32 | -0.05..0.05 | 0.19 | +-1 | mV |
| preamp phase margin, 50 pF, high / low | | 73.7 / 65.4 | 77.7 / 69.1 | 82.6 / 70.7 | 55 | deg |
| preamp phase margin, 20 pF, low | | 63.6 | 65.3 | 65.3 | 55 | deg |
| other loops' phase margins (stage 1, biquad, VREF, VG, booster) | | 68.0 | 71.5..83.7 | 84.7 | 45 | deg |
| preamp loop gain, PA at the bottom of full scale | 100 Hz | 81.3 | 81.9 | 81.9 | 72 | dB |
| least Vds - Vdsat of the saturated devices | rest and full-scale pulses | 3.9 | 7.3 | | 0 | mV |
| model against transistors (model_agreement) | 600 kHz trains, 20 pF | 0.65 | 0.79 | 1.20 | 3 | % |

The core alone (`signoff run signoff/csa_core.toml`, extracted): preamp phase margin at 50 pF 65.4 to
82.6 deg; DRC 0, LVS match.

The channel at every end of the
specification's supply and temperature ranges with typical, slow and fast transistors, and with the
passives against the transistors, is in the design notes (section 10.2, `make crossings`, extracted
core, nominal): there the undershoot reads 0.075 % at most, the peaks 130.6 to 168.5 mV and the
peaking time 59.4 to 89.7 ns, and two saturation margins are missed (-6.3 mV at ss, 1.14 V, -20 C
with fast passives, and -4.7 mV at ff, 1.26 V, 85 C with slow passives; on the pending list). On a
resistance extraction of the core (`make extract-rc`, tt, before the shaper's change of the design
notes' section 10.4 item 22) the ENC at 20 pF read 1140 e (C-only 1055 e) and the preamp's
low-range phase margin at 50 pF 59.5 deg, 52.7 deg at fast_hot (design notes, section 10.7; on the
pending list).

## 5. Pulse shapes

![Pulse shapes](img/pulse_shapes.png)

Half-scale hits in each range (50 fC and 200 fC), 20 pF, at the three corners (func bench,
`signoff sim signoff/groupstrip.toml func --corner C --at cdet=20p`, extracted; `make
datasheet-runs`). The two ranges' pulses lie on each other: the peaking time is 73 ns at tt, 89 ns at
slow_cold and 60 ns at fast_hot; the pulse is back within 1 % of its peak about 300 ns after the hit.

## 6. Gain and linearity

![Gain and INL](img/gain_inl.png)

Eight-point charge sweeps to full scale in each range, 20 pF (hi and lo benches, extracted, `make
datasheet-runs`): gain 2.707 / 2.973 / 3.309 mV/fC in the high range and 0.676 / 0.741 / 0.824 mV/fC
in the low range (slow_cold / tt / fast_hot); INL 0.08 to 0.19 %.

## 7. Noise against strip capacitance

![ENC](img/enc.png)

ENC in the high range, estimated from .noise (ngspice's devices are silent in a transient; the
figure is OUT's rms noise from 1 kHz to 1 GHz over the gain of a 50 fC hit at the same corner):
noise bench, `signoff sim signoff/groupstrip.toml noise --corner C --at cdet=X`, extracted (`make
datasheet-runs`, build/datasheet/enc.md).

| corner | 20 pF (e) | 35 pF (e) | 50 pF (e) | ENC = a + b C: a (e) | b (e/pF) |
|---|---|---|---|---|---|
| slow_cold | 1029 | 1167 | 1343 | 814 | 10.5 |
| tt | 1106 | 1260 | 1454 | 867 | 11.6 |
| fast_hot | 1211 | 1396 | 1627 | 927 | 13.8 |

The specification's 1500 e holds at 20 pF at every corner; at 50 pF it is passed at fast_hot only.
The 1000 e stretch figure is not met. The ENC grows 10.5 to 14 e/pF; the intercept, 814 to 927 e,
holds the series noise on the core's own input capacitance and the sources that do not grow with
the strip (the design review's budget, case D3: stage 1's R1 about 354 e and the feedback and
compensation units about 318 e).

## 8. Rate behaviour

![A 600 kHz train on the model](img/train.png)

The model (section 10), fitted at each corner, driven by a 1 ms seeded Poisson train at 600 kHz
(572 and 578 hits in the two seeds) with a Landau-like (Moyal) spectrum: most probable 0.25 of full
scale, width 0.07 of full scale, up to twice full scale (`make model-long`, tools/model_long.py,
build/model-long/model_long.md). "Piled up": another hit from 300 ns before to 250 ns after.
Spread: rms of amplitude / (gain x charge) - 1 over the hits not piled up and under full scale.
Baseline shift: OUT over the 20 ns before each hit with no other in the 300 ns before it, less its
rest (negative: below rest, on the pulse's side).

| corner | range | strip | piled up | spread | baseline shift | gain on the train |
|---|---|---|---|---|---|---|
| tt | high | 20 pF | 28.5 % | 0.32 % | -0.25 mV | 2.963 mV/fC |
| tt | high | 50 pF | 28.5 % | 0.33 % | -0.27 mV | 2.941 mV/fC |
| tt | low | 20 pF | 26.8 % | 0.32 % | -0.29 mV | 0.738 mV/fC |
| tt | low | 50 pF | 26.8 % | 0.32 % | -0.29 mV | 0.737 mV/fC |
| slow_cold | high | 20 / 50 pF | 28.5 % | 0.32 / 0.32 % | -0.47 / -0.51 mV | 2.685 / 2.669 mV/fC |
| slow_cold | low | 20 / 50 pF | 26.8 % | 0.69 / 0.69 % | -0.75 / -0.76 mV | 0.673 / 0.672 mV/fC |
| fast_hot | high | 20 / 50 pF | 28.5 % | 0.32 / 0.33 % | -0.18 / -0.20 mV | 3.298 / 3.264 mV/fC |
| fast_hot | low | 20 / 50 pF | 26.8 % | 0.29 / 0.28 % | -0.22 / -0.23 mV | 0.822 / 0.821 mV/fC |

At 600 kHz about 27 % of hits have a neighbour within the pulse; the hits clear of their neighbours
spread by 0.3 to 0.7 % rms about their lone value. The largest spread and shift are the low range's
at slow_cold, where the fit puts the pole-zero ratio furthest from 1 (0.92): its tail stays on the
pulse's side. The transistors, on the same kind of train (24 and 36 us, charges to 0.7 of full
scale), agree with the model's peaks within 0.65 to 1.20 % in the fits of `make model-long`
(model_agreement, section 4). The pileup rows (section 4) give
the transistors' error for a half-scale hit 400 ns after a full-scale one.

## 9. Layout

![Layout](layout.png)

The drawn core (layout/csa_core.py, `make gds`, `make layout-png`): 353 x 1257 um. From the top: the
3 x 3 common-centroid MIM block (F0 at the centre, F1..F3 and the two Cpz units round it, in a ring
of dummies on VSS), the 3 x 5 grid of triode FET units (F0 at the centre; the means of F1..F3, of P0
+ P1 and of the replica's five units on it), the input device's fingers with the replica's input
device beside them, and the preamplifier, booster, replica servo and range logic. VSS guard tracks
run beside IN, PA and SVG. The input device's gate is strapped on Metal1 to Metal3 along its whole
poly bar and its sources by a plate up to TopMetal2; the IN and VSS pins sit on those straps (0.9
Ohm from the IN pin to the gates, 0.2 Ohm from the sources to the VSS pin on a resistance
extraction): the chip's wiring joins IN and VSS there. signoff/csa_core.toml: DRC 0, LVS match.

## 10. The model, and how to use it

model/groupstrip.va is the channel in Verilog-A, continuous time, with the channel's ports (VDD VSS
IN RANGE OUT), so it drops into any deck in the channel's place. Its equations (the file's header):
IN with its input capacitance cin; the preamplifier as gm into PA with the range's Cf || Rf (tauf =
Rf Cf) and PA's load cpa (the rise); the pole-zero cells cpz, rpz = kz tauf/cpz into stage 1's
virtual ground (kz = 1 cancels exactly); stage 1, r1 || c1; two equal lumped poles tau2 (the
op-amps' and the follower's bandwidth); the biquad (w0, q, gain k of the range); OUT at its rest
level vrest, limited softly to vmin..vmax, behind rout; the supply current idd. Noise, for .noise:
series white en2 and 1/f kf at the preamp's input, parallel in2 at IN, the shaper's own after stage
1 (vs2) and the output's own (vout2).

    make model                       # build/groupstrip.osdi (OpenVAF)

    * a deck: load the model, then the parameter set of a corner in place of spice/channel.spice
    .include model/params/tt.inc     (defines .model groupstrip_fit and .subckt channel)
    xdut vdd 0 in rng out channel
    .control
    pre_osdi build/groupstrip.osdi
    ...

tests/cases/model/channel_model.sp is such a deck (the benches' harness with ideal parts in place of
the kit's switch and capacitor), run by tests/test_model.py with each committed parameter set.

model/params/tt.inc, slow_cold.inc and fast_hot.inc are generated by model/fit.py from the model
bench's transistor runs at that corner (extracted, 20 pF: a half-scale hit in each range, the high
range's also a 1 pC overload, and .noise at 20 and 50 pF) and copied by `make model-long`. CI fits
the model again at each corner in the model bench (benches/model.py) and compares it with the
transistors on a seeded 600 kHz train in each range (charges to 0.7 of full scale, peaks paired by
hit time): that is the model_agreement row.

Parameters as fitted (`make model-long`, fits of `signoff sim signoff/groupstrip.toml model --corner
C --at cdet=20p`, extracted). They are the fit's effective values: c1 and k share the shaper's gain,
and cf is PA's step per charge (the wiring included).

| parameter | slow_cold | tt | fast_hot |
|---|---|---|---|
| cf high / low range (pF) | 2.089 / 8.371 | 1.877 / 7.561 | 1.665 / 6.704 |
| cpa high / low (pF, the loop's load at PA) | 8.83 / 11.99 | 6.72 / 12.04 | 5.33 / 9.99 |
| tauf high / low (us) | 1.265 / 1.340 | 1.052 / 1.069 | 0.852 / 0.868 |
| kz high / low | 0.983 / 0.920 | 0.974 / 0.959 | 0.970 / 0.957 |
| r1 c1 (ns) | 55.9 | 45.3 | 36.7 |
| tau2 (ns, two poles) | 12.6 | 10.0 | 8.0 |
| biquad f0 (MHz), q | 4.38, 0.598 | 5.14, 0.601 | 6.20, 0.608 |
| k high / low | 2.181 / 2.171 | 1.787 / 1.786 | 1.436 / 1.436 |
| vrest, vmin, vmax (V) | 1.016, 0.465, 1.14 | 1.026, 0.409, 1.20 | 1.018, 0.347, 1.26 |
| vin0 (V), idd (mA) | 0.516, 4.13 | 0.446, 6.05 | 0.370, 8.82 |
| en (nV/rtHz), vs2 (nV/rtHz), vout2 (nV/rtHz) | 0.96, 78.0, 13.2 | 0.98, 100.9, 16.3 | 1.05, 133.6, 20.4 |

in2 fits to zero at every corner: the parallel noise reaches OUT in the same shape as the shaper's
own at stage 1's input, which vs2 takes. kf (7.6e-14 to 2.3e-13 V^2) carries the transistors' noise
below 10 kHz, about 1 % of the total.

How well it holds (model bench, each corner, extracted, 20 pF, the fits of `make model-long`): the
fitted pulse is within 0.05 to 0.08 % rms of the transistors' (of its peak), PA's within 0.7 to
1.0 %; on the trains the peaks agree within 0.65 % (fast_hot), 0.79 % (tt) and 1.20 % (slow_cold).
Output noise, model against transistors, 1 kHz to 1 GHz: 4 % low at 20 pF (503 against 525 uV at
tt) and within 1 % at 50 pF: the transistors have more noise between 10 and 30 MHz at 20 pF than any
of the model's sources gives there; the model's ENC at 20 pF is about 4 % under the transistors'.
The model is linear to its limits: INL under 0.08 % to full scale, and OUT's amplitude falls 1 %
under the line from 208 to 218 fC (high range) and 830 to 873 fC (low range), where OUT reaches
vmin, the floor read from the transistors' 1 pC hit. The transistors clip at the same place: at
tt, 20 pF, hits of 1, 1.5, 2, 2.5 and 3 times full scale read 299, 451, 595, 615 and 616 mV in the
high range and 295, 446, 593, 615 and 615 mV in the low range (`tools/run-deck
benches/overrange_hi.sp tt cdet=20p`, and _lo; schematic leaves), where the model reads 295, 444,
590, 617 and 617 mV (its charge sweep to 2.5 times full scale, interpolated).

What the model leaves out: the range change's transient (OUT steps by vrest's difference, about
0 mV, and no 1 to 6 mV jump), the start-up, the overload's slow recovery, mismatch, and the tail's
dependence on the strip beyond that of the preamp's rise.
