* Stand-in channel for the tests of the benches' measurements (tests/test_measures.py): ideal
* elements only, no kit device. The test puts it in place of `.include channel_tb.inc` and gives
* its parameters (t1..t8, g_hi g_lo, base_hi base_lo, u_hi u_lo, w, pol, rn cn, rsup, svg0 ksvg, and
* the bench's vdd). It keeps the harness's names: the strip current comes in at IN, RANGE at RNG
* through 1 kOhm from RSRC, the supply is VDD, and xdut holds the inner nodes the benches probe.
*
* Each hit k (nominal time t_k: the bench's hit starts 1 ns later and lasts 5 ns) is integrated on
* its own gate [t_k - 10 ns, t_k + 50 ns]: v(q_k) is the hit's charge in fC, whatever the bench
* injected. With x_k = (t - t_k) / tau,
*   OUT = base - pol * 1e-3 * G * sum_k Q_k * (p(x_k) - U s(x_k) - W p((t - t_k - 2.875 us) / 25 ns))
*   p(x) = sin(pi x / 2)^2 on 0 < x < 2, else 0: unit peak at x = 1 (t_k + tau), 5 % at
*          x5 = asin(sqrt(0.05)) / (pi / 2)
*   s(x) = 0 up to x = 1, sin(pi (x - 1) / 2)^2 to x = 2, then 1: a tail that starts at the peak and
*          stays, U of the hit's amplitude, above the baseline for U > 0, on the pulse's side for U < 0
*   W      a late swing above the baseline, W of the hit's amplitude, largest 2.9 us after the hit
*          (near the end of mm's 3 us window)
* G (mV/fC), base (V) and U are those of the range that v(rng) selects (above 0.6 V: low range).
* pol = 1 makes OUT fall with a hit, as the channel does; pol = -1 makes it rise.
* OUT's noise: RN || CN at node nz adds straight into OUT (4kT RN over one pole); silent in a transient.
* Supply current: VDD / RSUP. SVG = svg0 + ksvg x the pulse (V); the other inner nodes are fixed.
* PWL sources with corners at each hit's peak, 0.1 ns either side of its 5 % point and at its late
* swing's peak put time points there, so the measured amplitudes and the 5 % crossing are exact
* rather than as fine as the time step. reltol 1e-6 (trapezoidal) holds each integrated charge to
* 1e-5; the integrators' 10 ms leak (a DC path) loses 1e-4 of it a microsecond. Hits that a bench
* lacks go to t = 1 s and later.
.option reltol=1e-6
.param tau=75n x5={asin(sqrt(0.05))/asin(1)} rth=0.6
.func pk(x) {(x > 0 && x < 2) ? 0.5 - 0.5*cos(3.141592653589793*x) : 0}
.func sk(x) {x > 1 ? (x < 2 ? 0.5 + 0.5*cos(3.141592653589793*x) : 1) : 0}
vsense in 0 dc 0
rrng rsrc rng 1k
bq1 0 q1 i = (time > {t1-10n} && time < {t1+50n}) ? i(vsense) : 0
bq2 0 q2 i = (time > {t2-10n} && time < {t2+50n}) ? i(vsense) : 0
bq3 0 q3 i = (time > {t3-10n} && time < {t3+50n}) ? i(vsense) : 0
bq4 0 q4 i = (time > {t4-10n} && time < {t4+50n}) ? i(vsense) : 0
bq5 0 q5 i = (time > {t5-10n} && time < {t5+50n}) ? i(vsense) : 0
bq6 0 q6 i = (time > {t6-10n} && time < {t6+50n}) ? i(vsense) : 0
bq7 0 q7 i = (time > {t7-10n} && time < {t7+50n}) ? i(vsense) : 0
bq8 0 q8 i = (time > {t8-10n} && time < {t8+50n}) ? i(vsense) : 0
cq1 q1 0 1f
cq2 q2 0 1f
cq3 q3 0 1f
cq4 q4 0 1f
cq5 q5 0 1f
cq6 q6 0 1f
cq7 q7 0 1f
cq8 q8 0 1f
rq1 q1 0 1e13
rq2 q2 0 1e13
rq3 q3 0 1e13
rq4 q4 0 1e13
rq5 q5 0 1e13
rq6 q6 0 1e13
rq7 q7 0 1e13
rq8 q8 0 1e13
bh1 h1 0 v = v(q1)*(pk((time-{t1})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t1})/{tau}) - {w}*pk((time-{t1}-2.875u)/25n))
bh2 h2 0 v = v(q2)*(pk((time-{t2})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t2})/{tau}) - {w}*pk((time-{t2}-2.875u)/25n))
bh3 h3 0 v = v(q3)*(pk((time-{t3})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t3})/{tau}) - {w}*pk((time-{t3}-2.875u)/25n))
bh4 h4 0 v = v(q4)*(pk((time-{t4})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t4})/{tau}) - {w}*pk((time-{t4}-2.875u)/25n))
bh5 h5 0 v = v(q5)*(pk((time-{t5})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t5})/{tau}) - {w}*pk((time-{t5}-2.875u)/25n))
bh6 h6 0 v = v(q6)*(pk((time-{t6})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t6})/{tau}) - {w}*pk((time-{t6}-2.875u)/25n))
bh7 h7 0 v = v(q7)*(pk((time-{t7})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t7})/{tau}) - {w}*pk((time-{t7}-2.875u)/25n))
bh8 h8 0 v = v(q8)*(pk((time-{t8})/{tau}) - (v(rng) > {rth} ? {u_lo} : {u_hi})*sk((time-{t8})/{tau}) - {w}*pk((time-{t8}-2.875u)/25n))
bpls pls 0 v = 1e-3*(v(rng) > {rth} ? {g_lo} : {g_hi})*(v(h1)+v(h2)+v(h3)+v(h4)+v(h5)+v(h6)+v(h7)+v(h8))
rn nz 0 {rn}
cn nz 0 {cn}
bout out 0 v = (v(rng) > {rth} ? {base_lo} : {base_hi}) - {pol}*v(pls) + v(nz)
vbp bp 0 pwl(0 0 {t1+x5*tau-0.1n} 0 {t1+x5*tau+0.1n} 0 {t1+tau} 0 {t2+x5*tau-0.1n} 0 {t2+x5*tau+0.1n} 0 {t2+tau} 0
+ {t3+x5*tau-0.1n} 0 {t3+x5*tau+0.1n} 0 {t3+tau} 0 {t4+x5*tau-0.1n} 0 {t4+x5*tau+0.1n} 0 {t4+tau} 0
+ {t5+x5*tau-0.1n} 0 {t5+x5*tau+0.1n} 0 {t5+tau} 0 {t6+x5*tau-0.1n} 0 {t6+x5*tau+0.1n} 0 {t6+tau} 0
+ {t7+x5*tau-0.1n} 0 {t7+x5*tau+0.1n} 0 {t7+tau} 0 {t8+x5*tau-0.1n} 0 {t8+x5*tau+0.1n} 0 {t8+tau} 0)
rbp bp 0 1k
vbpw bpw 0 pwl(0 0 {t1+2.9u} 0 {t2+2.9u} 0 {t3+2.9u} 0 {t4+2.9u} 0 {t5+2.9u} 0 {t6+2.9u} 0 {t7+2.9u} 0 {t8+2.9u} 0)
rbpw bpw 0 1k
.subckt standin_core vdd
bvg vg 0 v = 0.6*v(vdd)
* the replica's servo nodes A and B (ports of the core): equal here; a test edits brb for an error
bra rep_a 0 v = 0.47
brb rep_b 0 v = 0.47
.ends standin_core
.subckt standin_sh vdd
bvref2 vref2 0 v = 0.45*v(vdd)
.ends standin_sh
.subckt standin_dut vdd vss in rng out pls
rsup vdd vss {rsup}
bsvg svg vss v = {svg0} + {ksvg}*v(pls)
bvref vref vss v = v(in) + 0.3
bpa pa vss v = 0.7
bs1 s1 vss v = 0.5
bsh sh vss v = 0.55
bvsh0 vsh0 vss v = 0.55
xcore vdd standin_core
xsh vdd standin_sh
.ends standin_dut
xdut vdd 0 in rng out pls standin_dut
