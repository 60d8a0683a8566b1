# groupstrip-frontend

One channel of a cathode-strip chamber readout chip on IHP SG13G2: a charge-sensitive preamplifier
with triode-FET continuous reset and pole-zero cancellation, a shaper and an output follower, with
two charge ranges chosen by a pin (3.0 mV/fC to 100 fC, or 0.75 mV/fC to 400 fC), for 20 to 50 pF
strips, from one 1.14..1.26 V supply, at -20..85 C. Its feedback FETs are long LV NMOS units in
triode whose gate comes from a replica; compensation FETs of the same unit, with the same gate,
drive the pole-zero capacitor into the shaper's virtual ground, so the charge gain is Cpz/Cf and the
cancellation holds through large swings. RANGE steps Cf 1:4 and switches four feedback units in
place of one; the idle cells are held at IN, so a range change stores no charge.

This is the **first cut**: every block is transistors at schematic level (xschem leaves and
hand-written SPICE levels), simulated whole in ngspice. Nothing is drawn yet; the Verilog-A model
and the layout come later (see "Not built yet").

## Block diagram

```
          strip: Cdet 20..50 pF (off chip)
 i_det --+-- IN --+------------[ preamp ]------------------------- PA ---+
         |        |  NMOS input (L 0.13 um), regulated PMOS cascode,     |
         |        |  cascoded weak-inversion sink                        |
         |  +-----+------------------- fbarray ------------------------+-----+
         |  | F0      2 pF Cf unit || FET unit (5 x 2u/10u)  IN..PA          |
         |  | F1..F3  same: IN..PA if RANGE=1, else both ends held at IN     |
         |  | P0..P3  same cells PA..SVG (Cpz = 8 pF, compensation FETs)     |
         |  +------------+--------------------------------------+-----------+
         |               | VG (follower-driven) to all units     | SVG
         |       [ replica ] VREF = IN's DC (preamp at 1:25);    |
         |          VG from 5 units against 150 kOhm rppd        |
         |               |                                       v
         |             VREF --1 MOhm/20 pF--> (+)[ stage 1 ](-) <- SVG, R1 || C1 to S1
         |                                         |
         |                                        S1 --[ MFB biquad, (+) at VREF2 ]-- SH
         |   [ bias ] constant-gm, rppd, start-up: 10 uA lines      [ outbuf ] PMOS  |
         |                                                  follower <---------------+
         |                                                  and its replica -> VSH0 -> VREF2
         |                                                     OUT -- switch -- 2 pF cmim
```

Files: xschem/ (leaves: preamp, fbarray, replica, bias, opamp, outbuf), spice/ (levels:
csa_core, shaper, channel), benches/ (the sign-off benches and block benches), sizing/ (gm/ID sweep
and level stack decks), signoff/ (the configuration, the locked limits, the pending list), tests/
(tests of the loop bench and of the in-deck measurements, and the planted fault's patch), doc/
(design notes and the design-review table).

## Results

From `signoff run signoff/groupstrip.toml` (the whole of CI's sign-off, 2026-12-21): schematic
netlists of every leaf (no layout yet), the transistor channel in ngspice at tt (1.20 V, 27 C),
slow_cold (ss, 1.14 V, -20 C, rppd and cmim wcs) and fast_hot (ff, 1.26 V, 85 C, bcs), at 20 and
50 pF where the row says so; mismatch rows over 30 fixed-seed samples a corner. "Worst" is the
figure nearest its limit and where it came from; "range" is the least and greatest over all runs.

| row | limit | worst (where) | range | status |
|---|---|---|---|---|
| function_tt: 50 fC high, RANGE to 1, 200 fC low | 127.5..172.5 mV | 154.3 (tt, 20 pF) | 148.9..154.3 | met |
| function: the same at every corner | 127.5..172.5 mV | 169.3 (fast_hot, 20 pF) | 136.9..169.3 | met |
| enc_high: ENC at 20 pF, high range (.noise estimate) | <= 1500 e | 1049 (fast_hot) | 888..1049 | met |
| enc_high_stretch | <= 1000 e | 1049 (fast_hot) | 888..1049 | missed (stretch, gates nothing) |
| peaking_high, 5-100 % | 56.25..93.75 ns | 92.3 (slow_cold, 50 pF) | 63.4..92.3 | met |
| peaking_low | 56.25..93.75 ns | 58.5 (fast_hot, 20 pF) | 58.5..88.7 | met |
| gain_high (to 100 fC) | 2.55..3.45 mV/fC | 3.345 (fast_hot, 20 pF) | 2.754..3.345 | met |
| inl_high | <= 1 % | 0.091 (slow_cold, 20 pF) | 0.038..0.091 | met |
| gain_low (to 400 fC) | 0.6375..0.8625 mV/fC | 0.848 (fast_hot, 20 pF) | 0.709..0.848 | met |
| inl_low | <= 1 % | 0.154 (slow_cold, 20 pF) | 0.049..0.154 | met |
| range_ratio, mean +- 3 sigma | 3.92..4.08 | **3.857** (fast_hot, 50 pF) | 3.857..3.973 | **missed at 50 pF** (pending) |
| undershoot_high, mean + 3 sigma | <= 1 % | 0.048 (fast_hot, 20 pF) | -0.025..0.048 | met (stretch 0.3 % met too) |
| undershoot_low, mean + 3 sigma | <= 1 % | 0.108 (fast_hot, 20 pF) | -0.056..0.108 | met (stretch 0.3 % met too) |
| baseline_offset, sigma | <= 15 mV | 6.09 (fast_hot, 20 pF) | 5.49..6.09 | met |
| pileup: 50 fC 400 ns after 100 fC | <= 3 % | 0.73 (tt, 50 pF) | 0.26..0.73 | met |
| power at tt | <= 8 mW | 6.08 | - | met |
| startup: gain after 1 us and 100 us ramps from 0 V | 2.55..3.45 mV/fC | 3.352 (fast_hot) | 2.816..3.352 | met |
| pm_high, 50 pF | >= 55 deg | 92.9 (fast_hot) | 92.9..95.8 | met |
| pm_low, 50 pF | >= 55 deg | 73.6 (fast_hot) | 73.6..76.5 | met |
| pm_loops: stage 1, biquad, replica VREF and VG loops | >= 45 deg | 60.6 (fast_hot) | 60.6..136.2 | met |
| pm_low_20p (the project's row, finding R5) | >= 55 deg | 68.4 (fast_hot) | 68.4..69.3 | met |
| model_agreement | <= 3 % | - | - | not built (pending) |

The planted fault (the compensation FETs' far end taken from VREF instead of SVG) is caught: the
pileup row fails under it (signoff's faults check). The verdict of CI's run is SIGNOFF OPEN: what
fails is exactly signoff/pending (range_ratio at 50 pF, and model_agreement, not built). Design notes: doc/design-notes.md; the design-review table: doc/review.md.

The loop bench is the one bench that is a command (benches/loop.py, tested in tests/test_loop.py):
each loop is broken in place, inside the leaf that holds it, by Middlebrook's double injection,
and a plain deck cannot put a probe inside a subcircuit without a copy of it; the script splits the
net in a copy of the netlist text that signoff hands it, never in the design files.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`).
It runs the benches at the locked corners (tt; slow_cold: ss, 1.14 V, -20 C; fast_hot: ff, 1.26 V,
85 C), with fixed-seed mismatch samples where the rows ask, and holds each figure to the locked
limits in signoff/groupstrip.limits.toml. Its last line is the verdict, and only a last line
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending), which is the case for this first cut.

## Use

On a fresh machine of this kind (ngspice, xschem, signoff and the IHP SG13G2 kit under PDK_ROOT
are part of it; `.ci/run` installs the Debian and Python packages the project uses):

    make          # netlist the xschem leaves into build/, then run the channel at typical
                  # (func bench: a 50 fC hit in the high range, RANGE to 1, 200 fC in the low
                  # range, at 20 and 50 pF) and print its figures and level stack
    make test     # what CI runs: the tests of the project's measuring code (pytest), then
                  # `signoff run` on each configuration in signoff/

Also: `make sizing` (gm/ID sweep and level stack at three corners), and the block benches
`tools/run-deck benches/blocks/opamp.sp CORNER` and `tools/run-deck benches/blocks/bias.sp CORNER`.

Measured times (this machine, 8 cores): one mm run, 7.0 s (`tools/run-deck benches/mm.sp tt
cdet=20p`, one thread, one sample); the whole `signoff run`, 7 min 15 s; the whole of `.ci/run` in a
fresh clone with an empty HOME: 7 min 30 s and 8 min 0 s in two runs on this design, of which `make test`
took 449 s and 477 s.

## Not built yet

All on signoff/pending, which CI prints: the Verilog-A model, its fit, the hit trains and the
model_agreement row; the drawn core (KLayout), its configuration of kind analog and the extracted
resimulation; the second circuit fault (with the model) and the layout fault (with the core).
