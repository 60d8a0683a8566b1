* groupstrip mm: one mismatch sample (the row's samples draw it), both ranges in one transient
* High range: 50 fC at 0.3 us, 100 fC at 1.8 us, then 3 us for the undershoot. RANGE rises at 4.8 us
* (1 ns edge, through the harness's 1 kOhm; a range change settles within 1.5 us, rangestep rows);
* low range: 200 fC at 6.8 us, 400 fC at 8.3 us, 3 us. One transient and one operating point: with a
* second transient after `reset`, the second operating point failed for 2 of 30 samples at slow_cold
* (gmin and source stepping, then ngspice's transient fallback: timestep too small). Prints
*   baseline_mv        OUT at rest in the high range (its sigma over samples is the row)
*   ratio              (50 fC peak / 50 fC) / (200 fC peak / 200 fC)
*   undershoot_*_pct   largest swing of OUT above its baseline (opposite to the pulse) from the
*                      full-scale peak to 3 us after the hit, as a share of that peak; negative when
*                      the tail stays on the pulse's side
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 pwl(0 0 4.8u 0 4.801u {vdd})
idet 0 in pwl(0 0 0.3u 0 0.301u {50f/4n} 0.304u {50f/4n} 0.305u 0 1.8u 0 1.801u {100f/4n} 1.804u {100f/4n} 1.805u 0
+ 6.8u 0 6.801u {200f/4n} 6.804u {200f/4n} 6.805u 0 8.3u 0 8.301u {400f/4n} 8.304u {400f/4n} 8.305u 0)
.control
save v(out)
tran 0.5n 11.3u 0 1n
meas tran mm_base avg v(out) from=0.1u to=0.29u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 0.3u
let ex_to = 1.0u
.include extremum.inc
let mm_hmin = ex_v
meas tran mm_fbase avg v(out) from=1.6u to=1.79u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 1.8u
let ex_to = 2.5u
.include extremum.inc
let mm_fmin = ex_v
let mm_ftpk = ex_t
let ex_y = v(out)
let ex_sign = 1
let ex_need = 0
let ex_from = mm_ftpk
let ex_to = 4.8u
.include extremum.inc
let mm_fmax = ex_v
let baseline_mv = 1000*mm_base
let half_hi_mv = 1000*(mm_base - mm_hmin)
let undershoot_high_pct = 100*(mm_fmax - mm_fbase)/(mm_fbase - mm_fmin)
print baseline_mv half_hi_mv undershoot_high_pct
meas tran mm_lbase avg v(out) from=6.6u to=6.79u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 6.8u
let ex_to = 7.5u
.include extremum.inc
let mm_lhmin = ex_v
meas tran mm_lfbase avg v(out) from=8.1u to=8.29u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 8.3u
let ex_to = 9.0u
.include extremum.inc
let mm_lfmin = ex_v
let mm_lftpk = ex_t
let ex_y = v(out)
let ex_sign = 1
let ex_need = 0
let ex_from = mm_lftpk
let ex_to = 11.3u
.include extremum.inc
let mm_lfmax = ex_v
let half_lo_mv = 1000*(mm_lbase - mm_lhmin)
let undershoot_low_pct = 100*(mm_lfmax - mm_lfbase)/(mm_lfbase - mm_lfmin)
let ratio = (half_hi_mv/50)/(half_lo_mv/200)
print half_lo_mv undershoot_low_pct ratio
.endc
.end
