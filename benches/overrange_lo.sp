* groupstrip overrange_lo: where the channel clips, outside CI (compared with the model in doc/datasheet.md, section 10)
* low range: hits of 400, 600, 800, 1000, 1200 fC, 3 us apart (a100..a300 are their amplitudes, in that order)
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 dc {vdd}
idet 0 in pwl(0 0 2u 0 2.001u {400f/4n} 2.004u {400f/4n} 2.005u 0
+ 5u 0 5.001u {600f/4n} 5.004u {600f/4n} 5.005u 0 8u 0 8.001u {800f/4n} 8.004u {800f/4n} 8.005u 0
+ 11u 0 11.001u {1000f/4n} 11.004u {1000f/4n} 11.005u 0 14u 0 14.001u {1200f/4n} 14.004u {1200f/4n} 14.005u 0)
.control
save v(out)
tran 0.5n 16u 0 1n
meas tran base avg v(out) from=1.5u to=1.99u
meas tran m1 min v(out) from=2u to=2.5u
meas tran m2 min v(out) from=5u to=5.5u
meas tran m3 min v(out) from=8u to=8.5u
meas tran m4 min v(out) from=11u to=11.5u
meas tran m5 min v(out) from=14u to=14.5u
let a100 = base - m1
let a150 = base - m2
let a200 = base - m3
let a250 = base - m4
let a300 = base - m5
print a100 a150 a200 a250 a300
.endc
.end
