* groupstrip pileup_low: low range (RANGE = 1), no mismatch. 400 fC (full scale) at 0.5 us and 200 fC
* (half scale) 400 ns later; a lone 200 fC hit at 3.5 us. err_pct = |A2 - A| / A x 100, where A2 is the
* second hit's amplitude from the first hit's baseline (so the first pulse's residue counts) and A the
* lone hit's. The low range's full-scale tail takes PA lowest (design review, finding R24): this is
* the half-scale-on-full-scale case of the specification in the range where it is deepest.
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 dc {vdd}
idet 0 in pwl(0 0 0.5u 0 0.501u {400f/4n} 0.504u {400f/4n} 0.505u 0
+ 0.9u 0 0.901u {200f/4n} 0.904u {200f/4n} 0.905u 0
+ 3.5u 0 3.501u {200f/4n} 3.504u {200f/4n} 3.505u 0)
.control
save v(out) v(xdut.pa)
tran 0.5n 4.3u 0 1n
meas tran pl_base avg v(out) from=0.25u to=0.49u
meas tran pl_min2 min v(out) from=0.9u to=1.3u
meas tran pl_lbase avg v(out) from=3.25u to=3.49u
meas tran pl_lmin min v(out) from=3.5u to=3.9u
meas tran pl_pamin min v(xdut.pa) from=0.5u to=1.3u
meas tran pl_parest avg v(xdut.pa) from=0.25u to=0.49u
let second_mv = 1000*(pl_base - pl_min2)
let lone_mv = 1000*(pl_lbase - pl_lmin)
let err_pct = 100*abs(second_mv - lone_mv)/lone_mv
let pa_drop_mv = 1000*(pl_parest - pl_pamin)
print second_mv lone_mv err_pct pa_drop_mv
.endc
.end
