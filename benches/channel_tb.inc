* groupstrip: the harness that every channel bench shares (read in by .include).
* Each deck adds its supply source, named vdd (it follows the corner through {vdd}); the strip is {cdet} beside IN, which the row's `at` sets
* (no deck defines it); RANGE comes from a source named vrng through 1 kOhm; OUT drives the next
* stage: a transmission gate held on (kit LV MOS) into a 2 pF kit cmim.
.include ../spice/channel.spice
* Trapezoidal integration: with gear (its numerical damping of the 30-60 MHz preamp and shaper loops)
* a 50 fC peak moved 0.16 % from a 1 ns to a 0.5 ns step, and again from 5 ns to 1 ns (func bench, tt,
* 20 pF: 151.0, 150.76, 150.52 mV; 150.52 at 0.25 ns); trapezoidal reads 150.57 at 1 ns, 150.52 at 0.5 ns.
.option method=trap reltol=1e-4
* The operating point first with gear, then the benches' transients with the trapezoidal rule. Where
* ngspice's operating point fails (slow and cold corners, some mismatch samples) its transient
* fallback with the trapezoidal rule stopped on a too small timestep (mm bench, slow_cold, 20 pF,
* sample 23), with gear it settles, and the transient's own operating point then starts from it.
.control
option method=gear
op
option method=trap
.endc
xdut vdd 0 in rng out channel
cdet in 0 {cdet}
rrng rsrc rng 1k
xswn out vdd smp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xswp out 0 smp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcs smp 0 cap_cmim w=36.46e-6 l=36.46e-6
