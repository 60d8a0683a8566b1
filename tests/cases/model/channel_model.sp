* The channel's model in the channel's place: the benches' harness (strip 20 pF beside IN, RANGE
* through 1 kOhm with a 1 ns edge, OUT into a 2 pF load; the kit's devices replaced by an ideal
* switch resistance so the deck runs without the kit), a 50 fC hit in the high range at 1 us, RANGE
* up at 4 us, a 200 fC hit in the low range at 6 us. Needs groupstrip.osdi and params.inc beside it.
.param cdet=20p vdd=1.2
.include params.inc
.option method=gear reltol=1e-4
xdut vdd 0 in rng out channel
cdet in 0 {cdet}
rrng rsrc rng 1k
rsw out smp 500
csmp smp 0 2p
vdd vdd 0 {vdd}
vrng rsrc 0 pwl(0 0 4u 0 4.001u {vdd})
idet 0 in pwl(0 0 1u 0 1.001u {50f/4n} 1.004u {50f/4n} 1.005u 0
+ 6u 0 6.001u {200f/4n} 6.004u {200f/4n} 6.005u 0)
.control
pre_osdi groupstrip.osdi
tran 0.25n 7.2u 0 0.5n
meas tran base_hi avg v(out) from=0.5u to=0.99u
meas tran min_hi min v(out) from=1u to=1.5u
meas tran base_lo avg v(out) from=5.5u to=5.99u
meas tran min_lo min v(out) from=6u to=6.5u
meas tran i_rest avg i(vdd) from=0.5u to=0.99u
let amp_hi = base_hi - min_hi
let amp_lo = base_lo - min_lo
let idd_ma = -1000*i_rest
print amp_hi amp_lo idd_ma
.endc
.end
