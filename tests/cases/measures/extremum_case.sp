* measures test: benches/extremum.inc on raised-cosine pulses of known height and time
* No transistor: a B-source draws Y. tests/test_measures.py puts the parameters in front (.param lines
* after this title, and writes the .control inputs tmax, sign, need, from and to into the text):
*   tp1, a1   first pulse: peak time (s) and height (V; negative falls), width 2 x tau1
*   tp2, a2   second pulse, likewise (a2 = 0: none)
*   tau       half-width of both pulses (s)
*   tmax      the transient's largest step (s)
*   sign, need, from, to   the snippet's inputs ex_sign, ex_need, ex_from, ex_to
* Y = 0.6 + a1 c((t - tp1) / tau) + a2 c((t - tp2) / tau), c(x) = (1 + cos(pi x)) / 2 on |x| < 1, else 0:
* each pulse's extremum is a1 (a2) from 0.6 at tp1 (tp2). No time point is put at a peak.
.func c(x) {abs(x) < 1 ? 0.5 + 0.5*cos(3.141592653589793*x) : 0}
by y 0 v = 0.6 + {a1}*c((time-{tp1})/{tau}) + {a2}*c((time-{tp2})/{tau})
ry y 0 1k
.control
tran 0.5n 3u 0 {tmax}
let ex_y = v(y)
let ex_sign = {sign}
let ex_need = {need}
let ex_from = {from}
let ex_to = {to}
.include ../../../benches/extremum.inc
let found_v = ex_v
let found_t = ex_t
let found_inside = ex_inside
print found_v found_t found_inside
.endc
.end
