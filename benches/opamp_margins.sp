* groupstrip opamp_margins: saturation margin of every op-amp device meant to be saturated (R13)
* The whole channel with func's hits: 50 fC at 2 us and 100 fC (full scale) at 4 us in the high range,
* RANGE to 1 at 6 us, 200 fC at 8 us and 400 fC (full scale) at 10 us in the low range. For each
* saturated device of both op-amps (x1: stage 1, x2: biquad) prints mg_AMP_DEV, the least
* vds - vdss (the model's saturation voltage; PMOS by magnitude) in mV from 1.5 us to the end: at rest,
* at the extremes of both full-scale pulses and through the range change; and margin_min_mv, the
* least of them. Run at every corner and crossing with tools/run-deck (cdet given there).
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 pwl(0 0 6u 0 6.001u {vdd})
idet 0 in pwl(0 0 2u 0 2.001u {50f/4n} 2.004u {50f/4n} 2.005u 0
+ 4u 0 4.001u {100f/4n} 4.004u {100f/4n} 4.005u 0
+ 8u 0 8.001u {200f/4n} 8.004u {200f/4n} 8.005u 0
+ 10u 0 10.001u {400f/4n} 10.004u {400f/4n} 10.005u 0)
.control
save @n.xdut.xsh.x1.xm3.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm3.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xm4.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm4.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x1.xm3c.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm3c.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xm4c.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm4c.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x1.xm6.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xm6.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xmt.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xmt.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x1.xm7.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xm7.nsg13_lv_pmos[vdss] @n.xdut.xsh.x1.xm1.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xm1.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x1.xm2.nsg13_lv_pmos[vds] @n.xdut.xsh.x1.xm2.nsg13_lv_pmos[vdss] @n.xdut.xsh.x2.xm3.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm3.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xm4.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm4.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xm3c.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm3c.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xm4c.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm4c.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xm6.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xm6.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xmt.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xmt.nsg13_lv_pmos[vdss] @n.xdut.xsh.x2.xm7.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xm7.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x2.xm1.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xm1.nsg13_lv_pmos[vdss] @n.xdut.xsh.x2.xm2.nsg13_lv_pmos[vds] @n.xdut.xsh.x2.xm2.nsg13_lv_pmos[vdss]
save @n.xdut.xsh.x1.xmls.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xmls.nsg13_lv_nmos[vdss] @n.xdut.xsh.x1.xmlx.nsg13_lv_nmos[vds] @n.xdut.xsh.x1.xmlx.nsg13_lv_nmos[vdss]
save @n.xdut.xsh.x2.xmls.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xmls.nsg13_lv_nmos[vdss] @n.xdut.xsh.x2.xmlx.nsg13_lv_nmos[vds] @n.xdut.xsh.x2.xmlx.nsg13_lv_nmos[vdss]
tran 0.5n 11u 0 5n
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
let mgall = vector(22)
let mgall[0] = mg_x1_m3
let mgall[1] = mg_x1_m4
let mgall[2] = mg_x1_m3c
let mgall[3] = mg_x1_m4c
let mgall[4] = mg_x1_m6
let mgall[5] = mg_x1_mt
let mgall[6] = mg_x1_m7
let mgall[7] = mg_x1_m1
let mgall[8] = mg_x1_m2
let mgall[9] = mg_x2_m3
let mgall[10] = mg_x2_m4
let mgall[11] = mg_x2_m3c
let mgall[12] = mg_x2_m4c
let mgall[13] = mg_x2_m6
let mgall[14] = mg_x2_mt
let mgall[15] = mg_x2_m7
let mgall[16] = mg_x2_m1
let mgall[17] = mg_x2_m2
let mgall[18] = mg_x1_mls
let mgall[19] = mg_x1_mlx
let mgall[20] = mg_x2_mls
let mgall[21] = mg_x2_mlx
let margin_min_mv = vecmin(mgall)
print margin_min_mv
.endc
.end
