* groupstrip pileup: high range, no mismatch. 100 fC at 0.5 us and 50 fC 400 ns later; a lone 50 fC
* hit at 3.5 us. err_pct = |A2 - A| / A x 100, where A2 is the second hit's amplitude from the first
* hit's baseline (so the first pulse's residue counts) and A the lone hit's amplitude.
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 dc 0
idet 0 in pwl(0 0 0.5u 0 0.501u {100f/4n} 0.504u {100f/4n} 0.505u 0
+ 0.9u 0 0.901u {50f/4n} 0.904u {50f/4n} 0.905u 0
+ 3.5u 0 3.501u {50f/4n} 3.504u {50f/4n} 3.505u 0)
.control
save v(out)
tran 0.5n 4.3u 0 1n
meas tran pu_base avg v(out) from=0.25u to=0.49u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 0.9u
let ex_to = 1.3u
.include extremum.inc
let pu_min2 = ex_v
meas tran pu_lbase avg v(out) from=3.25u to=3.49u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 3.5u
let ex_to = 3.9u
.include extremum.inc
let pu_lmin = ex_v
let second_mv = 1000*(pu_base - pu_min2)
let lone_mv = 1000*(pu_lbase - pu_lmin)
let err_pct = 100*abs(second_mv - lone_mv)/lone_mv
print second_mv lone_mv err_pct
.endc
.end
