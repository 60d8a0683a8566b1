* groupstrip startup: from 0 V on every node, the supply ramps to {vdd} in 1 us, then (second
* transient) in 100 us; each time a 50 fC hit 200 us after the ramp's end gives the high-range gain,
* which is right only if the bias, the replica and both shaper stages have started. The idle power is
* the mean supply current over 20 us before the first run's hit, times the supply. (With the hit 60 us
* after the ramp, slow_cold had not settled: OUT 0.10 V above its rest and the gain 6 % low.)
* The replica's state before each hit (design review, R15): servo_err_mv is A - B, the VG servo's
* error (the drop across RREF less the drop across the five replica FET units), averaged over the
* 20 us before the hit. Band -1..+1 mV (row startup_state): the servo holds it within 0.5 mV at rest
* at every corner and crossing, and 1 mV is 2 to 4 % of the 27..51 mV across RREF, so one unit's
* resistance is then within 4 % of 5 x RREF. A stuck replica (VG near VDD: units at a tenth of their
* resistance) reads tens of mV; the gain row alone passes it.
.param tramp=1u
.include channel_tb.inc
vrng rsrc 0 dc 0
.param thit={tramp+200u}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
idet 0 in pwl(0 0 {thit} 0 {thit+1n} {50f/4n} {thit+4n} {50f/4n} {thit+5n} 0)
.control
save v(out) v(vdd) i(vdd) v(xdut.xcore.vg) v(xdut.vref) v(xdut.xcore.rep_a) v(xdut.xcore.rep_b)
tran 2n 202u 0 50n uic
meas tran st_base avg v(out) from=200.5u to=200.99u
meas tran st_min min v(out) from=201u to=201.8u
meas tran st_i avg i(vdd) from=180u to=200u
meas tran st_v avg v(vdd) from=180u to=200u
meas tran st_vg avg v(xdut.xcore.vg) from=180u to=200u
meas tran st_a avg v(xdut.xcore.rep_a) from=180u to=200u
meas tran st_b avg v(xdut.xcore.rep_b) from=180u to=200u
let gain_mv_fc = 1000*(st_base - st_min)/50
let power_mw = -1000*st_i*st_v
let vg_after_1us_v = st_vg
let servo_err_mv = 1000*(st_a - st_b)
print gain_mv_fc power_mw vg_after_1us_v servo_err_mv
alterparam tramp=100u
reset
tran 2n 301u 0 50n uic
meas tran st2_base avg v(out) from=299.5u to=299.99u
meas tran st2_min min v(out) from=300u to=300.8u
meas tran st2_vg avg v(xdut.xcore.vg) from=280u to=299u
meas tran st2_a avg v(xdut.xcore.rep_a) from=280u to=299u
meas tran st2_b avg v(xdut.xcore.rep_b) from=280u to=299u
let gain_mv_fc = 1000*(st2_base - st2_min)/50
let vg_after_100us_v = st2_vg
let servo_err_mv = 1000*(st2_a - st2_b)
print gain_mv_fc vg_after_100us_v servo_err_mv
.endc
.end
