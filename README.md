# groupstrip-frontend

One channel of a cathode-strip chamber readout chip on IHP SG13G2: a charge-sensitive preamplifier
with triode-FET continuous reset and pole-zero cancellation, a shaper and an output follower, with
two charge ranges chosen by a pin (3.0 mV/fC to 100 fC, or 0.75 mV/fC to 400 fC), for 20 to 50 pF
strips, from one 1.14..1.26 V supply, at -20..85 C. Its feedback FETs are long LV NMOS units in
triode whose gate comes from a replica servo; compensation FETs of the same unit, with the same
gate, drive the pole-zero capacitor into the shaper's virtual ground, so the charge gain is Cpz/Cf
and the cancellation holds through large swings. RANGE steps Cf 1:4 and switches three more
feedback units in; a range change puts no charge into IN (the idle units' channel charge goes to PA
while their gate line moves).

The core (preamplifier, feedback array, replica) is drawn (layout/csa_core.py, KLayout with the
kit's PCells) and every channel row runs on its extraction; the shaper, output buffer and bias are
schematic (xschem leaves and hand-written SPICE levels). The Verilog-A model comes next (see "Not
built yet").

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

G = Cpz/Cf is 2 in the high range and 0.5 in the low range; stage 1 (R1 90 kOhm, C1 0.5 pF, 45 ns)
and the biquad (4.95 MHz, Q 0.5, gain 1.925) shape the pulse to about 75 ns.

Files: xschem/ (leaves: preamp, fbarray, replica, bias, opamp, outbuf), spice/ (levels: csa_core,
shaper, channel), layout/ (the core's layout script and its checks; layout/README.md), benches/ (the
sign-off benches: plain decks, and the command benches loop, coreloop and margin, which find the
core's devices by their nets so that they run on its extraction; block benches), sizing/ (gm/ID
sweep and level stack decks), tools/ (run-deck, crossings, merge_fingers), signoff/ (the two
configurations, the locked limits, the pending list), tests/ (tests of the project's measuring code
and scripts, the planted faults' patches), doc/ (design notes, the design-review table, the layout
picture).

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (`signoff help`).
It runs the benches at the locked corners (tt; slow_cold: ss, 1.14 V, -20 C; fast_hot: ff, 1.26 V,
85 C), with fixed-seed mismatch samples where the rows ask, and holds each figure to the locked
limits (signoff/groupstrip.limits.toml, signoff/csa_core.limits.toml) and the project's own rows in
signoff/groupstrip.toml. For the drawn core (signoff/csa_core.toml) it also requires zero DRC
errors and an LVS match. Its last line is the verdict, and only a last line **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which is the case now: the model is not built.

The channel's configuration simulates signoff's own extraction of the core (Magic, capacitance
only) with each transistor's fingers joined into one device (tools/merge_fingers.py, `make
extract`): every wire capacitor is kept and signoff checks the joined netlist against the
schematic; a channel run then takes 5.5 s instead of 38 s (func bench, tt).

## Use

On a fresh machine of this kind (ngspice, xschem, KLayout, Magic, netgen, signoff and the IHP
SG13G2 kit under PDK_ROOT are part of it; `.ci/run` installs the Debian and Python packages the
project uses):

    make          # netlist the xschem leaves into build/, then run the channel at typical
                  # (func bench: a 50 fC hit in the high range, RANGE to 1, 200 fC in the low
                  # range) and print its figures and level stack
    make test     # what CI runs: the tests of the project's measuring code and scripts (pytest),
                  # the core's layout and extraction, then `signoff run` on each configuration

Also: `make gds`, `make extract`, `make layout-png`, `make antenna` (the kit's antenna deck, which
signoff does not run), `make crossings` (each block's and the channel's short benches at the three
corners and five crossings, table in build/crossings/crossings.md; 8 min on 8 cores), `make sizing`,
and the block benches `tools/run-deck benches/blocks/opamp.sp CORNER` and `tools/run-deck
benches/blocks/bias.sp CORNER`.

CI_TIMES

## Not built yet

All on signoff/pending, which CI prints: the Verilog-A model, its fit, the hit trains and the
model_agreement row, and the second circuit fault (with the model). Also listed there: the misses
at the crossings (undershoot at ff_cold and ss_fastpass at nominal, two saturation margins of about
-6 mV at ss_fastpass and ff_slowpass), the op-amp block bench's open-loop figures at slow_cold, and
a resistance extraction of the core, which was not run. There is no clocked logic (RANGE drives
transistor-level gates inside fbarray), so there is no logic bench, flow or slack row.
