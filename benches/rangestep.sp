* groupstrip rangestep: a RANGE change with no hit (design review, R17). RANGE rises at 3 us (high
* to low range) and falls at 9 us (back to high), each a 1 ns edge through the harness's 1 kOhm; no
* current into IN. For each edge: jump_*_mv is OUT's largest excursion from its rest before the
* edge (the mean over the 0.5 us before it), signed (negative: OUT falls, as a hit would make it);
* settle_*_us is the time from the edge (RANGE's pin crossing 0.5 V; a run without that edge fails)
* until OUT stays within 3 mV of its new rest (the mean over the last 0.5 us of the edge's 6 us
* window), read from the last sample outside that band (the step is at most 1 ns throughout, so it
* is exact to 1 ns). An edge that never leaves the band reads 0.
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
.control
save v(out) v(rng)
tran 0.5n 15u 0 1n
meas tran rs_tr when v(rng)=0.5 rise=1
meas tran rs_tf when v(rng)=0.5 fall=1
meas tran rs_rest0 avg v(out) from=2.5u to=2.999u
meas tran rs_max_r max v(out) from=3u to=9u
meas tran rs_min_r min v(out) from=3u to=9u
meas tran rs_rest1 avg v(out) from=8.5u to=8.999u
meas tran rs_max_f max v(out) from=9u to=15u
meas tran rs_min_f min v(out) from=9u to=15u
meas tran rs_rest2 avg v(out) from=14.5u to=15u
* signed excursion: the side farther from the rest before the edge
let up_r = rs_max_r - rs_rest0
let dn_r = rs_min_r - rs_rest0
let jump_rise_mv = 1000*((abs(up_r) gt abs(dn_r))*up_r + (abs(up_r) le abs(dn_r))*dn_r)
let up_f = rs_max_f - rs_rest1
let dn_f = rs_min_f - rs_rest1
let jump_fall_mv = 1000*((abs(up_f) gt abs(dn_f))*up_f + (abs(up_f) le abs(dn_f))*dn_f)
* settling: the last time in the window at which OUT is more than 3 mV from the new rest
let out_r = (time ge rs_tr)*(time lt 9u)*(abs(v(out) - rs_rest1) gt 3m)*(time - rs_tr)
let out_f = (time ge rs_tf)*(time le 15u)*(abs(v(out) - rs_rest2) gt 3m)*(time - rs_tf)
* (+ 0 prints an edge that never leaves the band as 0, not -0)
let settle_rise_us = 1e6*vecmax(out_r) + 0
let settle_fall_us = 1e6*vecmax(out_f) + 0
print jump_rise_mv jump_fall_mv settle_rise_us settle_fall_us
.endc
.end
