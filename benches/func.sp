* groupstrip func: the whole channel, 50 fC in the high range, RANGE to 1, 200 fC in the low range
* Hits (PWL current pulses into IN, 1 ns edges, 5 ns long): 50 fC at 2 us and 100 fC (full scale)
* at 4 us in the high range; RANGE rises (1 ns edge, through 1 kOhm) at 6 us; 200 fC at 8 us and
* 400 fC (full scale) at 10 us in the low range. Prints peak_mv for the two half-scale hits (each
* judged: 150 mV within 15 %) and the DC level stack at rest and at full scale.
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 pwl(0 0 6u 0 6.001u {vdd})
idet 0 in pwl(0 0 2u 0 2.001u {50f/4n} 2.004u {50f/4n} 2.005u 0
+ 4u 0 4.001u {100f/4n} 4.004u {100f/4n} 4.005u 0
+ 8u 0 8.001u {200f/4n} 8.004u {200f/4n} 8.005u 0
+ 10u 0 10.001u {400f/4n} 10.004u {400f/4n} 10.005u 0)
.control
save v(vdd) v(out) v(in) v(xdut.pa) v(xdut.sh) v(xdut.vref) v(xdut.xcore.vg) v(xdut.xsh.vref2) v(xdut.s1) v(xdut.svg) v(rng)
save @n.xdut.xsh.x1.xm3.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm3.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xm4.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm4.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xm3c.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm3c.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x1.xm4c.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm4c.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xm6.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm6.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xmt.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xmt.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x1.xm7.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xm7.nsg13_lv_pmos[vdss] @n.xdut.xsh.x1.xm1.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xm1.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x1.xm2.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xm2.nsg13_lv_pmos[vdss] @n.xdut.xsh.x2.xm3.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm3.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xm4.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm4.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xm3c.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm3c.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xm4c.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm4c.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xm6.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm6.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xmt.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xmt.nsg13_lv_pmos[vdss] @n.xdut.xsh.x2.xm7.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xm7.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x2.xm1.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xm1.nsg13_lv_pmos[vdss] @n.xdut.xsh.x2.xm2.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xm2.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x1.xmls.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xmls.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xmlx.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xmlx.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xmls.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xmls.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xmlx.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xmlx.nsg13_lv_nmos[vdss]
tran 0.5n 11u 0 5n
meas tran base_hi avg v(out) from=1.7u to=1.99u
meas tran min_hi min v(out) from=2u to=2.8u
let peak_mv = 1000*(base_hi - min_hi)
print peak_mv
meas tran base_lo avg v(out) from=7.7u to=7.99u
meas tran min_lo min v(out) from=8u to=8.8u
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
* op-amp saturation margins: least vds - vdss (model's vdss) of each device meant to be saturated,
* over the run from 1.5 us (at rest, both full-scale pulses and the range change), mV (design review, finding R13),
* read at every corner and crossing with tools/run-deck
let mg = 1000*(@n.xdut.xsh.x1.xm3.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xm3.nsg13_lv_nmos[vdss])
meas tran mg_x1_m3 min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x1.xm4.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xm4.nsg13_lv_nmos[vdss])
meas tran mg_x1_m4 min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x1.xm3c.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xm3c.nsg13_lv_nmos[vdss])
meas tran mg_x1_m3c min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x1.xm4c.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xm4c.nsg13_lv_nmos[vdss])
meas tran mg_x1_m4c min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x1.xm6.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xm6.nsg13_lv_nmos[vdss])
meas tran mg_x1_m6 min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x1.xmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x1.xmt.nsg13_lv_pmos[vdss]))
meas tran mg_x1_mt min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x1.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x1.xm7.nsg13_lv_pmos[vdss]))
meas tran mg_x1_m7 min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x1.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x1.xm1.nsg13_lv_pmos[vdss]))
meas tran mg_x1_m1 min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x1.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x1.xm2.nsg13_lv_pmos[vdss]))
meas tran mg_x1_m2 min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xm3.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xm3.nsg13_lv_nmos[vdss])
meas tran mg_x2_m3 min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xm4.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xm4.nsg13_lv_nmos[vdss])
meas tran mg_x2_m4 min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xm3c.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xm3c.nsg13_lv_nmos[vdss])
meas tran mg_x2_m3c min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xm4c.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xm4c.nsg13_lv_nmos[vdss])
meas tran mg_x2_m4c min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xm6.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xm6.nsg13_lv_nmos[vdss])
meas tran mg_x2_m6 min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x2.xmt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x2.xmt.nsg13_lv_pmos[vdss]))
meas tran mg_x2_mt min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x2.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x2.xm7.nsg13_lv_pmos[vdss]))
meas tran mg_x2_m7 min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x2.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x2.xm1.nsg13_lv_pmos[vdss]))
meas tran mg_x2_m1 min mg from=1.5u to=11u
let mg = 1000*(abs(@n.xdut.xsh.x2.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsh.x2.xm2.nsg13_lv_pmos[vdss]))
meas tran mg_x2_m2 min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x1.xmls.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xmls.nsg13_lv_nmos[vdss])
meas tran mg_x1_mls min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x1.xmlx.nsg13_lv_nmos[vds] - @n.xdut.xsh.x1.xmlx.nsg13_lv_nmos[vdss])
meas tran mg_x1_mlx min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xmls.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xmls.nsg13_lv_nmos[vdss])
meas tran mg_x2_mls min mg from=1.5u to=11u
let mg = 1000*(@n.xdut.xsh.x2.xmlx.nsg13_lv_nmos[vds] - @n.xdut.xsh.x2.xmlx.nsg13_lv_nmos[vdss])
meas tran mg_x2_mlx min mg from=1.5u to=11u
.endc
.end
