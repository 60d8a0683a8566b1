Design review table
===================

Every case found in the reviews of the plan and of the circuit, with its severity, the fix (or the
reason for none) and the test or run that covers it. Where a case came from: *plan review* (the
first review of the architecture, R1 to R8, and of the plan's later cases, R14 to R16 and R20 to
R24), *circuit review* (operating points and runs of the first transistor channel, R9 to R13 and
R17 to R19), *changed-plan review* (fresh reviews of the plan after the corners were closed, C1 to
C8, and of the change that halved Cpz, D1 to D6: each time a reviewer who read only the
specification and the changed plan), and cases found in runs after them (E1 to E3). Severity: high, a row fails
or the part does not work; medium, a margin is thin or a row may fail at a corner; low, a cost or a
risk to watch. Rows named here are in signoff/groupstrip.limits.toml (locked) or
signoff/groupstrip.toml (the project's); their figures are in README.md's results table, from the
run named there. "Open" means the case stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - PA cannot swing below its rest far enough at fast_hot with a cascoded sink (PA about 0.15 V
       needed, the sink needs 0.25 V): gain, INL, ratio and pile-up fail.
     - high
     - Cf unit 2 pF (full scale 50 mV at PA); input device at L = 0.13 um (highest threshold, IN
       at 0.35 V at fast_hot); a weak-inversion sink and cascode whose gate is regulated (R9).
     - hi, lo, pileup, pileup_low rows at every corner; pileup_low_ff_low_hot; the saturation row;
       crossings table (doc/design-notes.md)
   * - R2
     - Pole-zero error set by unit matching against the small overdrive left at slow_cold.
     - high
     - Units of 2u x 50u (five 2u/10u in series) near weak inversion; VG held by the replica
       servo (R10); VG printed by the func bench.
     - mm bench: undershoot_high, undershoot_low at mean + 3 sigma of 30 samples, every corner
   * - R3
     - Nothing set SH's rest level; the output stack overflows at 1.14 V.
     - high
     - VREF2 from a divider of the follower replica's VSH0 and VREF in the biquad's ratio, so SH
       rests at VSH0; wide PMOS follower with bulk to source.
     - hi, lo at full scale at every corner; func prints SH against VSH0 (R14)
   * - R4
     - Stage 1's input pair cannot sit at VREF at slow_cold.
     - high
     - PMOS pair in its own n-well, bulk to source, in weak inversion; SVG's excursion printed.
     - hi/lo benches (svg_exc_mv); the saturation row (every op-amp device)
   * - R5
     - The preamp loop's worst case is the low range at 20 pF.
     - medium
     - Project row at 20 pF.
     - pm_low_20p at every corner
   * - R6
     - The plan drew SVG tied to VREF.
     - high
     - SVG to stage 1's (-) input with R1 || C1; VREF to (+) only.
     - func bench (S1 rises, SH and OUT fall)
   * - R7
     - The model is compared with a channel that clips.
     - medium
     - The model carries OUT's rest level and its swing limits (vmin read from a 1 pC hit at each
       corner, a soft limit in model/groupstrip.va); the agreement train's charges stop at 0.7 of
       full scale, peaks are paired by hit time, and hits whose sum with a neighbour within 200 ns
       passes full scale are left out (model/compare.py, tested).
     - model_agreement row (benches/model.py; CI: 0.63 % fast_hot, 0.85 % tt, 1.10 % slow_cold,
       20 pF); the clipping compared at tt beyond full scale (benches/overrange_hi.sp, _lo.sp against
       the model's charge sweep, `make model-long`: 614/615 mV against 616 mV at 2.5 and 3 times
       full scale)
   * - R8
     - CI time at risk from the mismatch runs.
     - medium
     - mm at most 2 x 4.8 us a sample; the core's extraction simulated with its fingers joined
       (tools/merge_fingers.py); times kept in the README.
     - README (CI time measured)
   * - R9
     - The sink cascode MCN had 19 mV of margin at rest at fast_hot (S at 0.185 V: its gate was a
       VGS plus an IR drop that did not track) and went into triode on every pulse; 66 dB.
     - high
     - The cascode's gate is driven by MBN, which holds S at its own VGS (it tracks IN's level, the
       input device's VGS); sink and cascode widened into deep weak inversion.
     - pa_gain_fs (loop bench: 72 dB with PA at its full-scale bottom) and the saturation row at
       every corner; crossings table
   * - R10
     - The VG servo had a loop gain of 1.28: the units sat at 0.6 to 0.7 of their resistance.
     - high
     - Two-stage Miller error amplifier; A - B within 0.6 mV at every corner and crossing.
     - loop_gain_vg (40 dB) and pm_loops at every corner; startup_state
   * - R11
     - The stability row passed a loop with no gain.
     - high
     - Every loop's gain at 10 Hz printed (loop.lf_NAME_db) and held by a row: loop_gain_vg,
       loop_gain_vref, loop_gain_shaper, loop_gain_biquad; the preamp's by pa_gain_fs.
     - those rows; tests/test_loop.py: a loop of gain 1.3 passes its margin and fails every
       least-gain row
   * - R12
     - VG's pull-up in triode at ss_hot.
     - medium
     - Pull-up biased from the replica's own diode line for a lower saturation voltage.
     - the saturation row at every corner; crossings table (margin bench at ss_hot)
   * - R13
     - The op-amps' mirror cascodes in triode at fast_hot and ff_low_hot; the biquad loop 54 dB.
     - high
     - Level-shifted cascode mirror: every op-amp device saturated at rest and through full-scale
       pulses.
     - the saturation row; loop_gain_shaper, loop_gain_biquad
   * - R14
     - With its (+) input at VREF2 alone, SH would rest at VREF2 + K (VREF2 - VREF), OUT above the
       supply at fast_hot.
     - high
     - Already handled in the first cut: VREF2 is the divider (VSH0 + K VREF) / (1 + K), so SH
       rests at VSH0; shown by runs at fast_hot and ff_low_hot.
     - func bench (SH against VSH0) at every corner; crossings table
   * - R15
     - The start-up row passes with the replica stuck (VG near VDD).
     - medium
     - Row on the servo's error A - B after each ramp (within 1 mV); a stuck replica reads 22 to
       38 mV.
     - startup_state at every corner
   * - R16
     - Every row could pass on the schematic core while the layout adds coupling (20 fF between IN
       and PA moves the ratio 0.75 %).
     - high
     - csa_core is the channel's listed cell with its layout: every bench runs on its extraction; a
       missing or unmatched layout fails the run.
     - signoff/groupstrip.toml ([[cell]] csa_core); signoff/csa_core.toml (DRC, LVS, core_pm)
   * - R17
     - A RANGE change moved OUT by up to 305 mV (OUT pinned) and took 1.9 us to settle.
     - high
     - Idle units' resistive ends held at PA while their gate line moves, joined to IN only after;
       dummy switches; the sequence from a delay.
     - rangestep rows (jump within 15 mV, settling within 1.5 us) at every corner
   * - R18
     - After 1 pC, a 50 fC hit 2 us later read 5 % high: VREF2 moved while the biquad's op-amp
       saturated.
     - medium
     - VREF2 held by 40 pF.
     - overload row (3 %) at every corner
   * - R19
     - The benches' 5 ns step: amplitudes 0.4 % off, peaking times on a 5 ns grid.
     - medium
     - At most 1 ns through the pulse windows; extrema interpolated (benches/extremum.inc).
     - tests/test_measures.py; the step-halving check in doc/design-notes.md
   * - R20
     - Probes into the core die with its extraction (renamed devices and nets).
     - high
     - Command benches find the core's devices by their nets in a flat core (benches/netlist.py);
       plain decks probe only nets at csa_core's level (VG, rep_a, rep_b).
     - tests/test_loop.py (flat core, devices by nets either way round); every bench runs on the
       extraction in CI
   * - R21
     - The first circuit fault stops biting once the extraction is simulated.
     - high
     - The layout is drawn from the schematic netlist, and the fault's build remakes the netlists,
       the GDS and the extraction.
     - faults check: pz_far_end_at_vref fails pileup
   * - R22
     - The saturation rule cannot hold for two stacked weak-inversion devices at ff and 85 C.
     - medium
     - No device below the model's Vdsat, 50 mV aimed in strong inversion; the preamp judged by its
       gain with PA at its full-scale bottom.
     - saturation row (margin bench) and pa_gain_fs at every corner; crossings table
   * - R23
     - The suggested second circuit fault cannot fail model_agreement.
     - medium
     - A slip that makes the channel nonlinear below 0.7 of full scale: the output replica's RO with
       its width and length swapped (tests/faults/outbuf_ro_wl_swapped.patch) leaves the follower's
       source in triode; small hits are compressed (21 % under the half-scale line at 1/8 of full
       scale). Seven other slips (op-amp bias mirrors at a tenth, compensation and decoupling
       capacitors, a replica width) moved the hi and lo sweeps' shape by under 0.8 %.
     - fault outbuf_ro_wl_swapped, fails spec:model_agreement (refitted on the faulty copy: 14.7 %
       at tt, `signoff sim ... model` on a patched copy)
   * - R24
     - Half scale on a full-scale tail never run where PA's floor is lowest, nor in the low range.
     - medium
     - pileup_low bench: 400 fC then 200 fC 400 ns later, low range.
     - pileup_low at every corner; pileup_low_ff_low_hot (fast_hot at 1.14 V)
   * - C1
     - PA's lowest point (1.5 x full scale plus a rate shift) may leave the regulated cascode in
       triode and drop the gain toward 66 dB.
     - medium
     - Measured, not changed: the preamp's gain with PA held 120 mV under its rest is printed by the
       loop bench (pa_gain_deep_db): 81.2 to 83.0 dB over the corners and crossings,
       no lower than with PA at its full-scale bottom (schematic, make crossings).
     - loop bench (printed at every corner); pileup and pileup_low rows
   * - C2
     - VBNC, shared by the booster and the replica's cascode copy, can swing on an overload and move
       VREF and VG.
     - medium
     - Covered by a run, not changed: the overload row holds the amplitude 2 us after ten times
       full scale.
     - overload row at every corner
   * - C3
     - New local loops (the booster, the servo's Miller loop, the op-amps' level-shifted mirror)
       have no stability rows.
     - medium
     - The booster's loop is broken in place and joins pm_loops (its phase margin) with its gain
       printed. The op-amp's inner loop is inside a leaf used twice and is not broken on its own;
       the servo's inner Miller loop is not broken on its own.
     - pm_loops; loop bench (lf_boost_db)
   * - C4
     - VG and VREF2 take tens of microseconds to settle after power-up.
     - medium
     - The startup bench's hit comes 200 us after each ramp, and startup_state checks the servo's
       error before it.
     - startup, startup_state at every corner
   * - C5
     - The weak pull-down on vgl and the series switches could unbalance the pole-zero cancellation
       in the low range.
     - medium
     - Covered by runs: the undershoot rows at mean + 3 sigma in the low range.
     - undershoot_low at every corner
   * - C6
     - The extraction is capacitance only: gate and source-line resistance of the input device, and
       IR drops on VSS, are not simulated.
     - high (found when run)
     - Run (make extract-rc, tools/rc_compare.py): the first layout's RC extraction put 158 Ohm
       between the IN pin and the input device's gates and 4.9 Ohm in its sources, and the ENC at
       20 pF at 1489 e (tt, limit 1500). Fix: the gate strapped along its poly bar, the sources by a
       plate to TopMetal2, the IN and VSS pins on the straps, IN's wiring 1.5 um wide: 0.9 and
       0.2 Ohm, ENC 1140 e (tt, RC; C-only 1055). Left: the low range's preamp phase margin on the RC
       netlist, 52.7 deg at fast_hot, 50 pF (42 to 51 Ohm in series with Cf).
     - open (signoff/pending: extraction_rc); the sign-off's rows are C-only
   * - E1
     - The op-amp block bench gave no open-loop figure at slow_cold (no operating point converged)
       and exited 0 all the same.
     - medium
     - The open-loop copies in a deck of their own (benches/blocks/opamp_ol.sp), guesses from the
       converged point, error lines for an unsettled servo copy. The bench then showed the tail's
       headroom at 0.60 V under the 40 mV budget at the slow corners (-0.24 to -11.4 mV); the
       channel's inputs sit lower (0.52 to 0.53 V at slow_cold).
     - both decks at 3 corners and 5 crossings (tools/run-deck); open: signoff/pending opamp_cm_top
   * - E2
     - The range ratio's pending row said tt and fast_hot were met at 50 pF; CI's run had them under
       3.92 too (3.913, 3.919): the run's summary line names the worst value alone.
     - medium
     - Read every value of a row (spec/values.csv), not the summary line; the ratio is now met at
       every corner and strip (D1).
     - range_ratio (CI)
   * - E3
     - At -20 C with typical and fast transistors the undershoot reached 2.5 %: stage 1's loop,
       feedback factor 0.075, was underdamped.
     - high
     - Op-amp Miller capacitor 1.10 pF, RZ 1.2 kOhm; shaper retimed.
     - undershoot_high_cold, undershoot_low_cold; make crossings
   * - C7
     - The weak-inversion sink is a noisy current source.
     - low
     - Measured: ENC at 20 pF is under 1500 e at every corner.
     - enc_high at every corner
   * - C8
     - The op-amps' output-side cascode margin depends on the second stage's VGS.
     - low
     - Covered by a run: every op-amp device is in the margin bench at every corner.
     - saturation row
   * - D1
     - The range ratio's margin after Cpz was halved is thin (3.924 to 3.930 over 30 samples at
       fast_hot, 50 pF), and may fail after extraction or at a crossing.
     - high
     - The input device went to 4.37 mA (+0.25 %), which was not enough: with equal Cf units the
       row was missed at 50 pF at all three corners on the extracted core with the guarded layout
       (mean - 3 sigma 3.913 tt, 3.902 slow_cold, 3.919 fast_hot; means 3.915 to 3.925, and 3.950 to
       3.958 at 20 pF; CI's signoff run before the fix). Fix: F1..F3's capacitors 2 % larger, so Cf
       steps 1:4.06 and the ratio, which loses 1.1 to 2.1 % to the high range's slower preamp loop,
       centres on 4.00 (slow_cold, 50 pF: 3.959..3.988; fast_hot, 20 pF: 4.007..4.013, mm bench,
       30 samples, extracted core). The low range's pole-zero ratio moves 1.5 % with it (its tail
       stays on the pulse's side); undershoot_low 0.69 % and pileup_low 1.74 % at worst in those runs.
     - range_ratio at every corner and strip (CI)
   * - D2
     - The low range's phase margin at 20 pF is thinner with the faster loop.
     - medium
     - Measured: pm_low_20p at every corner in CI; 62.9 deg at fast_hot (loop bench, extracted).
     - pm_low_20p
   * - D3
     - R1's and the compensation units' noise go as 1/G: halving G raises them by the square root
       of 2.
     - medium
     - Accepted: ENC at 20 pF about 1140 e at fast_hot against 1500; the budget lines are moved in
       doc/design-notes.md (10.6).
     - enc_high at every corner
   * - D4
     - Pole-zero matching is F0 against two units, not four: a larger tail at 3 sigma.
     - low
     - Measured: undershoot at mean + 3 sigma about 0.5 % against 1 % (30 samples); the six cells are
       common-centroid in the layout (3 x 3 cap block with F0 at its centre, 3 x 5 FET grid).
     - undershoot_high, undershoot_low at every corner
   * - D5
     - The extra current leaves 0.8 mW of the 8 mW and moves the level stack.
     - medium
     - Measured: power 7.2 mW at tt; the level stack and margins rerun at every corner and crossing.
     - power row; doc/design-notes.md 10.1 to 10.3
   * - D6
     - C1 at 0.5 pF is more exposed to stray capacitance across it.
     - low
     - Not changed: the shaper stays schematic, so its wiring is not extracted; the gain is centred
       over the corners and crossings by the biquad (2.00).
     - func, hi, lo rows
