# Design-review findings and where each is shown handled

One line per finding of the design review (findings R1 to R8), with the bench or run that shows it
handled, or what is still open. Figures are from `signoff run signoff/groupstrip.toml` on the
schematic netlists (the run that README's table names) unless the line says otherwise.

| finding | handled by | shown by |
|---|---|---|
| R1 PA's swing below rest at fast_hot | Input device at L = 0.13 um (VIN 0.35 V at fast_hot instead of 0.25 V with L = 0.5 um); cascoded weak-inversion sink (MCN over MS, MS's drain at 0.13 V) with 0.3 mA; regulated PMOS cascode for the gain the single sink could not give (74 dB at tt) | hi and lo benches at tt, slow_cold and fast_hot: INL at most 0.091 % and 0.154 %, gain in range; pileup bench at all three corners (at most 0.73 %); func bench's level stack: PA's lowest point 0.29 V at fast_hot, 0.16 V above the sink's source (design notes, section 6). Open: needs corners: the crossing ff / 1.14 V / 85 C (ff_low_hot) has not been run |
| R2 pole-zero error set by unit matching; VG's headroom | Units of 100 um2 (2u/50u as five 2u/10u) in weak inversion: sigma(R)/R about 0.5 % a unit (kit's sigma(VT) against 77 mV per e-fold); VG printed at slow_cold | mm bench, 30 fixed-seed samples at tt, slow_cold and fast_hot, 20 and 50 pF: undershoot at mean + 3 sigma at most 0.048 % (high range) and 0.108 % (low range) against 1 %; func bench: VG 0.936 V at slow_cold, 204 mV under VDD. The isolated p-well option was not tried |
| R3 SH's rest level and the output stack at 1.14 V | VREF2 from a replica of the follower (outbuf's VSH0) and a divider whose ratio is the biquad's gain, so SH rests at VSH0; a wide PMOS follower (400u/0.3u) with bulk to source | hi and lo benches at full scale at slow_cold and fast_hot (INL met); func bench's stack: SH's lowest point 0.245 V at slow_cold, above the op-amp's 0.20 V floor (opamp block bench). OUT rests 0.15 to 0.31 V under VDD over the corners, not 0.15 V (design notes, section 6) |
| R4 stage-1 op-amp's input pair at slow_cold | PMOS pair in its own n-well, bulk to source, 1440u/0.5u in deep weak inversion (VSG 0.40 V at ss, -20 C); SVG's excursion printed | opamp block bench (benches/blocks/opamp.sp, tools/run-deck at slow_cold): tail margin 41 mV with the inputs at 0.60 V (VREF is 0.50 V there); hi and lo benches: SVG's excursion on a full-scale hit 18..31 mV, with gain and INL met at every corner. The op-amp's bench used an ideal 10 uA bias, not the bias block's spread |
| R5 the preamp loop's worst case is 20 pF in the low range | The project's row pm_low_20p (at least 55 deg); CVBC on the regulated cascode's gate | loop bench (Middlebrook's double injection, each loop broken in place): pm_low_20p met at the three corners; pm_high and pm_low at 50 pF met |
| R6 SVG was drawn tied to VREF | SVG goes to stage 1's (-) input with R1 || C1 to S1; VREF, filtered, to (+) only; the current is drawn out of SVG | spice/shaper.spice; func bench: S1 rises and SH and OUT fall on a hit (its printed stack, S1 at full scale above its rest) |
| R7 the model compared with a channel that clips | Not built: the model, its fit and its capped train come later | open: the model and model_agreement are on signoff/pending |
| R8 CI time | mm bench at 2 x 4.8 us (half-scale then full-scale hit 1.5 us later, 3 us window, per range, as two transients of one sample) | times measured and kept in README (one mm run; the whole of CI) |
