* groupstrip func: the whole channel, 50 fC in the high range, RANGE to 1, 200 fC in the low range
* Hits (PWL current pulses into IN, 1 ns edges, 5 ns long): 50 fC at 2 us and 100 fC (full scale)
* at 4 us in the high range; RANGE rises (1 ns edge, through 1 kOhm) at 6 us; 200 fC at 8 us and
* 400 fC (full scale) at 10 us in the low range. Prints peak_mv for the two half-scale hits (each
* judged: 150 mV within 15 %; the minimum interpolated by benches/extremum.inc, time step at most
* 1 ns; a pulse that does not fall reads 0) and the DC level stack at rest and at full scale.
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 pwl(0 0 6u 0 6.001u {vdd})
idet 0 in pwl(0 0 2u 0 2.001u {50f/4n} 2.004u {50f/4n} 2.005u 0
+ 4u 0 4.001u {100f/4n} 4.004u {100f/4n} 4.005u 0
+ 8u 0 8.001u {200f/4n} 8.004u {200f/4n} 8.005u 0
+ 10u 0 10.001u {400f/4n} 10.004u {400f/4n} 10.005u 0)
.control
save v(vdd) v(out) v(in) v(xdut.pa) v(xdut.sh) v(xdut.vsh0) v(xdut.vref) v(xdut.xcore.vg) v(xdut.xsh.vref2) v(xdut.s1) v(xdut.svg) v(rng)
tran 0.5n 11u 0 1n
meas tran base_hi avg v(out) from=1.7u to=1.99u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 0
let ex_from = 2u
let ex_to = 2.8u
.include extremum.inc
let min_hi = ex_v
let peak_mv = 1000*(base_hi - min_hi)
print peak_mv
meas tran base_lo avg v(out) from=7.7u to=7.99u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 0
let ex_from = 8u
let ex_to = 8.8u
.include extremum.inc
let min_lo = ex_v
let peak_mv = 1000*(base_lo - min_lo)
print peak_mv
* level stack at rest (high range, before the first hit)
meas tran vin_v avg v(in) from=1.7u to=1.99u
meas tran vg_v avg v(xdut.xcore.vg) from=1.7u to=1.99u
meas tran vref_v avg v(xdut.vref) from=1.7u to=1.99u
meas tran vref2_v avg v(xdut.xsh.vref2) from=1.7u to=1.99u
meas tran pa_rest_v avg v(xdut.pa) from=1.7u to=1.99u
meas tran s1_rest_v avg v(xdut.s1) from=1.7u to=1.99u
meas tran sh_rest_v avg v(xdut.sh) from=1.7u to=1.99u
meas tran vsh0_v avg v(xdut.vsh0) from=1.7u to=1.99u
let sh_off_vsh0_mv = 1000*(sh_rest_v - vsh0_v)
print sh_off_vsh0_mv
meas tran out_rest_v avg v(out) from=1.7u to=1.99u
meas tran vdd_v avg v(vdd) from=1.7u to=1.99u
let vg_headroom_v = vdd_v - vg_v
print vg_headroom_v
* at full scale: high range (100 fC at 4 us) and low range (400 fC at 10 us)
meas tran pa_fs_hi_v min v(xdut.pa) from=4u to=4.6u
meas tran s1_fs_hi_v max v(xdut.s1) from=4u to=4.6u
meas tran sh_fs_hi_v min v(xdut.sh) from=4u to=4.6u
meas tran out_fs_hi_v min v(out) from=4u to=4.6u
meas tran pa_fs_lo_v min v(xdut.pa) from=10u to=10.6u
meas tran s1_fs_lo_v max v(xdut.s1) from=10u to=10.6u
meas tran sh_fs_lo_v min v(xdut.sh) from=10u to=10.6u
meas tran out_fs_lo_v min v(out) from=10u to=10.6u
meas tran vin_lo_v avg v(in) from=7.7u to=7.99u
meas tran out_rest_lo_v avg v(out) from=7.7u to=7.99u
* the OUT waveform (time, OUT) into the run folder for the datasheet's plots (doc/plots.py)
set wr_singlescale
set wr_vecnames
wrdata out_wave.txt v(out)
.endc
.end
