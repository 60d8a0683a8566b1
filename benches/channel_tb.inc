* groupstrip: the harness that every channel bench shares (read in by .include).
* Each deck adds its supply source, named vdd (it follows the corner through {vdd}); the strip is {cdet} beside IN, which the row's `at` sets
* (no deck defines it); RANGE comes from a source named vrng through 1 kOhm; OUT drives the next
* stage: a transmission gate held on (kit LV MOS) into a 2 pF kit cmim.
.include ../spice/channel.spice
* Integration with gear at a 1 ns step. The trapezoidal rule at 1 ns read a 50 fC peak within 0.05 %
* of its value at 0.5 ns (gear: 0.16 %; func bench, tt, 20 pF: 151.0, 150.76, 150.52 mV at 5, 1 and
* 0.5 ns), but where ngspice's operating point fails (slow_cold, the low range at 50 pF on the
* extracted core, some mismatch samples) its transient fallback with the trapezoidal rule stopped on a
* too small timestep (lo, pileup_low and margin benches, slow_cold, 50 pF, CI's signoff run), and an
* operating point computed first with gear did not carry over to the transient's own; with gear it
* settles. The 0.16 % is an amplitude scale common to both ranges and all hits.
.option method=gear reltol=1e-4
xdut vdd 0 in rng out channel
cdet in 0 {cdet}
rrng rsrc rng 1k
xswn out vdd smp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xswp out 0 smp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcs smp 0 cap_cmim w=36.46e-6 l=36.46e-6
