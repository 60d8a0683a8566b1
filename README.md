# groupstrip-frontend

One channel of a cathode-strip chamber readout chip on IHP SG13G2: a charge-sensitive preamplifier
with triode-FET continuous reset and pole-zero cancellation, a shaper and an output follower, with
two charge ranges chosen by a pin (3.0 mV/fC to 100 fC, or 0.75 mV/fC to 400 fC), for 20 to 50 pF
strips, from one 1.14..1.26 V supply, at -20..85 C. Its feedback FETs are long LV NMOS units in
triode whose gate comes from a replica servo; compensation FETs of the same unit, with the same
gate, drive the pole-zero capacitor into the shaper's virtual ground, so the charge gain is Cpz/Cf
and the cancellation holds through large swings. RANGE steps Cf 1:4.06 (three more units, each 2 %
larger than the first, so that the gain ratio centres on 4.00 against the high range's slower
preamp loop) and switches three more feedback units in. The idle units' channel charge goes to PA
while their gate line moves, but a change from the low to the high range can still put a few fC
into IN, so no hit is taken within 1.5 us of a change.

The core (preamplifier, feedback array, replica) is drawn (layout/csa_core.py, KLayout with the
kit's PCells) and every channel row runs on its extraction; the shaper, output buffer and bias are
schematic (xschem leaves and hand-written SPICE levels). A Verilog-A model of the channel
(model/groupstrip.va, OpenVAF), fitted at each corner to the transistor channel, drops into any deck
in the channel's place; seeded 600 kHz hit trains (model/hits.py) drive both. The datasheet is
doc/datasheet.md.

## Block diagram

```
          strip: Cdet 20..50 pF (off chip)
 i_det --+-- IN --+------------[ preamp ]------------------------- PA ---+
         |        |  NMOS input (L 0.13 um, 4.37 mA), regulated PMOS     |
         |        |  cascode, sink cascode regulated by MBN              |
         |  +-----+------------------- fbarray ------------------------+-----+
         |  | F0      2 pF Cf unit || FET unit (5 x 2u/10u)  IN..PA          |
         |  | F1..F3  cap IN..Bk, Bk to PA if RANGE=1, else held at IN;      |
         |  |         FET units PA..nk, nk to IN if RANGE=1, else held at PA |
         |  | P0, P1  same cells PA..SVG (Cpz = 4 pF, compensation FETs)     |
         |  +------------+--------------------------------------+-----------+
         |               | VG (two-stage servo, follower) to all | SVG
         |       [ replica ] VREF = IN's DC (preamp at 1:25);    |
         |          VG from 5 units against an rppd reference    |
         |               |                                       v
         |             VREF --1 MOhm/20 pF--> (+)[ stage 1 ](-) <- SVG, R1 || C1 to S1
         |                                         |
         |                                        S1 --[ MFB biquad, (+) at VREF2 ]-- SH
         |   [ bias ] constant-gm, rppd, start-up: 10 uA lines      [ outbuf ] PMOS  |
         |                                                  follower <---------------+
         |                                                  and its replica -> VSH0 -> VREF2
         |                                                     OUT -- switch -- 2 pF cmim
```

G = Cpz/Cf is 2 in the high range and 0.5 in the low range; stage 1 (R1 96 kOhm, C1 0.5 pF, 48 ns)
and the biquad (4.54 MHz, Q 0.52, gain 2.00) shape the pulse to about 75 ns. Both stages use one
two-stage Miller op-amp, compensated for their feedback factors (0.075 and 0.25), not for unity gain.

Files: xschem/ (leaves: preamp, fbarray, replica, bias, opamp, outbuf), spice/ (levels: csa_core,
shaper, channel), layout/ (the core's layout script and its checks; layout/README.md), benches/ (the
sign-off benches: plain decks, and the command benches loop, coreloop and margin, which find the
core's devices by their nets so that they run on its extraction; block benches), sizing/ (gm/ID
sweep and level stack decks), model/ (the Verilog-A model, its fit, the hit trains, the train
measurements), tools/ (run-deck, crossings, merge_fingers, datasheet_runs, model_long), signoff/
(the two configurations, the locked limits, the pending list), tests/ (tests of the project's
measuring code and scripts, the planted faults' patches), doc/ (the datasheet and its plots, design
notes, the design-review table, the layout picture).

## Results

Figures on the extracted core (capacitance only) in the schematic channel, in ngspice, at tt (1.20
V, 27 C), slow_cold (ss, 1.14 V, -20 C, rppd and cmim wcs) and fast_hot (ff, 1.26 V, 85 C, bcs), 20
and 50 pF where the row says so; mismatch rows over 30 fixed-seed samples a corner. Each figure names
its run: CI is `signoff run signoff/groupstrip.toml` in a fresh clone (2026-12-23, the final design; SIGNOFF PASS on both configurations); "sim" is
`signoff sim signoff/groupstrip.toml BENCH --corner C` on the same extraction. The datasheet
(doc/datasheet.md) has min, typ and max of every row, the plots and the model's long runs.

| row | limit | figure (run) | status |
|---|---|---|---|
| function_tt, function: 50 fC high, RANGE to 1, 200 fC low | 127.5..172.5 mV | 133.0..164.6 mV (CI) | met |
| enc_high: ENC at 20 pF, high range (.noise estimate) | <= 1500 e | 1029..1211 e (CI) | met |
| peaking_high / _low | 56.25..93.75 ns | 60.0..89.7 / 59.8..88.2 ns (CI) | met |
| gain_high / gain_low | 2.55..3.45 / 0.6375..0.8625 mV/fC | 2.685..3.309 / 0.674..0.824 (CI) | met |
| inl_high / inl_low | <= 1 % | 0.22 / 0.19 % (CI) | met |
| range_ratio, mean -/+ 3 sigma | 3.92..4.08 | 3.969..4.027 (CI) | met |
| undershoot_high / _low, mean + 3 sigma | <= 1 % | 0.031 / 0.101 % (CI) | met; 0.3 % stretch met |
| undershoot_high_cold / _low_cold: -20 C, tt and ff, 1.14 and 1.26 V, 12 samples | <= 1 % | 0.030 / 0.040 % (CI) | met |
| baseline_offset, sigma | <= 15 mV | 6.3..7.2 mV (CI) | met |
| pileup, pileup_low (and at fast_hot, 1.14 V) | <= 3 % | 1.07 / 2.25 % (0.85 %) (CI) | met |
| overload: 50 fC 2 us after 1 pC | <= 3 % | 1.39..2.19 % (CI) | met |
| power at tt | <= 8 mW | 7.24 mW (CI) | met |
| startup, startup_state: a 50 fC hit 200 us after each supply ramp's end (not settled 60 us after it), A - B before it | 2.55..3.45 mV/fC; +-1 mV | 2.698..3.312 mV/fC; -0.32..+0.19 mV (CI) | met |
| pm_high, pm_low, pm_low_20p | >= 55 deg | 73.7, 65.4, 63.6 deg least (CI) | met |
| pm_loops (stage 1, biquad, VREF, VG, booster) | >= 45 deg | 68.0 deg least (CI) | met |
| pa_gain_fs: preamp loop gain with PA at its full-scale bottom | >= 72 dB | 81.3 dB least (CI) | met |
| loop_gain_vg / _vref / _shaper / _biquad | >= 40 / 40 / 50 / 50 dB | 52.5 / 55.7 / 53.9 / 53.5 dB least (CI) | met |
| saturation: least Vds - Vdsat, rest and full-scale pulses | >= 0 mV | 3.9 mV at fast_hot (CI) | met |
| rangestep: a RANGE edge with no hit, finger-joined netlist (a few fC more into IN with the fingers as drawn) | +-15 mV; <= 1.5 us | -5.9..+5.4 mV; 0.87 us (CI) | met |
| model_agreement: the fitted model against the transistors, 600 kHz trains | <= 3 % | 0.79 % tt, 1.20 % slow_cold, 0.65 % fast_hot (CI) | met |
| core_pm (signoff/csa_core.toml), 50 pF | >= 55 deg | 65.4 deg least (CI) | met (DRC 0, LVS match, layout fault caught) |

Both circuit faults are caught in CI's run: pile-up fails with the pole-zero cells' far end at VREF,
and model_agreement fails with the output replica's resistor drawn with its width and length swapped
(14.7 to 16.2 % on the patched copy, refitted; pile-up reads 18.3 to 21.8 % with the first); the
layout fault (a Cpz plate left open) fails LVS.

The model (model/groupstrip.va) at 600 kHz, 1 ms trains (`make model-long`): 27 to 29 % of hits
piled up, amplitude spread 0.3 to 0.7 % rms over the others, baseline shift -0.2 to -0.8 mV.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`).
It runs the benches at the locked corners (tt; slow_cold: ss, 1.14 V, -20 C; fast_hot: ff, 1.26 V,
85 C), with fixed-seed mismatch samples where the rows ask, and holds each figure to the locked
limits (signoff/groupstrip.limits.toml, signoff/csa_core.limits.toml) and the project's own rows in
signoff/groupstrip.toml. For the drawn core (signoff/csa_core.toml) it also requires zero DRC
errors and an LVS match. Its last line is the verdict, and only a last line **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending). CI's last run: SIGNOFF PASS on both configurations; signoff/pending holds the
project's own open items (the crossings, the resistance extraction, the op-amp's common-mode top),
which no locked row covers.

The channel's configuration simulates signoff's own extraction of the core (Magic, capacitance
only) with each transistor's fingers joined into one device (tools/merge_fingers.py, `make
extract`): every wire capacitor is kept and signoff checks the joined netlist against the
schematic; a channel run then takes 5.5 s instead of 38 s (func bench, tt). Joined fingers carry
less gate charge in the kit's model (a device written with ng > 1 and pre_layout=0), so figures of
switched charge on the joined netlist, such as the range change's step at OUT, read low.

## Use

On a fresh machine of this kind (ngspice, xschem, KLayout, Magic, netgen, signoff and the IHP
SG13G2 kit under PDK_ROOT are part of it; `.ci/run` installs the Debian and Python packages the
project uses):

    make          # netlist the xschem leaves into build/, draw and extract the core, then run
                  # the channel at typical
                  # (func bench: a 50 fC hit in the high range, RANGE to 1, 200 fC in the low
                  # range) and print its figures and level stack
    make test     # what CI runs: the tests of the project's measuring code and scripts (pytest),
                  # the core's layout and extraction, then `signoff run` on each configuration

Also: `make model` (the Verilog-A model, build/groupstrip.osdi), `make gds`, `make extract`, `make
layout-png`, `make antenna` (the kit's antenna deck, which signoff does not run), `make crossings`
(each block's bench and the channel's short benches, on the extracted core, at the three corners
and twelve crossings, table in build/crossings/crossings.md; `make crossings CROSS_JOBS=8` takes 17
min on 8 cores), `make sizing`, `make datasheet-runs` and `make
plots` (the datasheet's runs and PNGs, 5 min), `make model-long` (the model's 1 ms trains and charge
sweeps at three corners, and its fitted parameter sets model/params/*.inc, 5 min), `make
extract-rc` (a resistance extraction of the core against the C-only one; each channel run on it
takes 10 to 17 min), and the block benches `tools/run-deck benches/blocks/opamp.sp CORNER`,
`... opamp_ol.sp CORNER` and `... bias.sp CORNER`.

The model in a deck of your own: `make model`, then `pre_osdi build/groupstrip.osdi` in the deck's
control section and `.include model/params/tt.inc` (or slow_cold, fast_hot) in place of
spice/channel.spice; the subcircuit is `channel VDD VSS IN RANGE OUT` (doc/datasheet.md, section
10).

Measured times (this machine, 8 cores): a func run on the extracted core 5.5 s; the model bench
(fit, two 36 us trains on the transistors, the model's runs) 2.5 to 3.2 min a corner; `.ci/run` in
a fresh clone with an empty HOME: 29 min 6 s and 211 CPU-minutes (make test 1744 s; the two signoff
runs side by side), and 36 min 20 s and 264 CPU-minutes in a second run with the same figures. On 2
cores that is 106 to 132 minutes, about CI's 120-minute stop; the cold-end undershoot rows take about
45 CPU-minutes of it.

## Not met or not built

On signoff/pending, which CI prints: on a resistance extraction of the core (the sign-off extracts
capacitance only), the low range's preamp phase margin at fast_hot, 50 pF (52.7 deg against 55);
two saturation margins at the crossings (-6.3 mV at ss, 1.14 V, -20 C with fast passives and -4.7
mV at ff, 1.26 V, 85 C with slow passives, extracted core, nominal); and the op-amp's tail headroom
at the top of its block bench's common-mode range at the slow corners. Stretch row missed: ENC
1000 e. The model's output noise is 4 % under the transistors' at 20 pF. There is no clocked logic
(RANGE drives transistor-level gates inside fbarray), so there is no logic bench, flow or slack row.
