* groupstrip noise: ENC at the strip, high range, from .noise and a transient gain at this corner
* .noise gives OUT's rms noise, integrated 1 kHz..1 GHz with IN's current source as the input;
* a 50 fC hit gives the gain; ENC = rms noise / (gain x electron charge). ngspice's devices are
* silent in the transient; the figure is an estimate from .noise and says so.
.include channel_tb.inc
vdd vdd 0 {vdd}
vrng rsrc 0 dc 0
idet 0 in dc 0 ac 1 pwl(0 0 1u 0 1.001u {50f/4n} 1.004u {50f/4n} 1.005u 0)
.control
noise v(out) idet dec 20 1k 1g
setplot noise2
let vn_rms = onoise_total
print vn_rms
save v(out)
tran 0.5n 2u 0 1n
meas tran nb_base avg v(out) from=0.7u to=0.99u
let ex_y = v(out)
let ex_sign = -1
let ex_need = 1
let ex_from = 1u
let ex_to = 1.8u
.include extremum.inc
let nb_min = ex_v
let noise_gain_mv_fc = 1000*(nb_base - nb_min)/50
let out_noise_uv = 1e6*noise2.vn_rms
let enc_e = noise2.vn_rms / (noise_gain_mv_fc*1e-3/1e-15) / 1.602177e-19
print out_noise_uv noise_gain_mv_fc enc_e
.endc
.end
