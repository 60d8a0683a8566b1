* groupstrip overload: high range, no mismatch. 1 pC (ten times full scale) at 0.5 us and 50 fC 2 us
* later; a lone 50 fC hit at 12 us. err_pct = |A2 - A| / A x 100, where A2 is the second hit's
* amplitude from the baseline before the 1 pC hit (so what the overload leaves behind counts) and A
* the lone hit's amplitude. Also printed: the time after the 1 pC hit from which OUT stays within 3 mV
* of its baseline (recover_us), and VREF2's largest excursion from its rest level (vref2_exc_mv).
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 dc 0
idet 0 in pwl(0 0 0.5u 0 0.501u {1000f/4n} 0.504u {1000f/4n} 0.505u 0
+ 2.5u 0 2.501u {50f/4n} 2.504u {50f/4n} 2.505u 0
+ 12u 0 12.001u {50f/4n} 12.004u {50f/4n} 12.005u 0)
.control
save v(out) v(xdut.xsh.vref2)
tran 0.5n 12.8u 0 1n
meas tran ov_base avg v(out) from=0.25u to=0.49u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 2.5u
let ex_to = 2.9u
.include extremum.inc
let ov_min2 = ex_v
meas tran ov_lbase avg v(out) from=11.75u to=11.99u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 12u
let ex_to = 12.4u
.include extremum.inc
let ov_lmin = ex_v
meas tran ov_r0 avg v(xdut.xsh.vref2) from=0.25u to=0.49u
meas tran ov_rmax max v(xdut.xsh.vref2) from=0.5u to=2.5u
meas tran ov_rmin min v(xdut.xsh.vref2) from=0.5u to=2.5u
let second_mv = 1000*(ov_base - ov_min2)
let lone_mv = 1000*(ov_lbase - ov_lmin)
let err_pct = 100*abs(second_mv - lone_mv)/lone_mv
* recovery: the last time before the second hit at which OUT is more than 3 mV from its baseline
let away = abs(v(out) - ov_base) gt 3m
let before = time lt 2.5u
let recover_us = (vecmax(time*away*before) - 0.5u)*1e6
let vref2_exc_mv = 1000*(ov_rmax - ov_r0)
if ov_r0 - ov_rmin > ov_rmax - ov_r0
  let vref2_exc_mv = -1000*(ov_r0 - ov_rmin)
end
print second_mv lone_mv err_pct recover_us vref2_exc_mv
.endc
.end
