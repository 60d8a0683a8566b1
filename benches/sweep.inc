* groupstrip: the charge-sweep measurement that the hi and lo benches share (read in by .include).
* The deck holds 8 hits, charge k/8 of full scale (k = 1..8), at 1 us + (k-1) x 1.5 us, and a source
* vqfs whose voltage is the full scale in fC. Prints, with the range's prefix left to the bench name:
*   gain_mv_fc  slope of the least-squares line through the 8 (charge, amplitude) points
*   inl_pct     largest distance of a point from that line, as a share of the line at full scale
*   peaking_ns  5 % to 100 % time of the half-scale (k = 4) pulse, 5 % taken on its leading edge
*   svg_exc_mv  largest excursion of the shaper's virtual ground SVG during the full-scale hit (interpolated)
* Amplitudes are baseline (mean of OUT over the 0.25 us before the hit) minus the minimum of OUT
* within 0.8 us after it, interpolated (benches/extremum.inc), as is the peak's time: OUT falls with a
* hit. Time step at most 1 ns.
.control
save v(out) v(xdut.svg) v(qfs)
tran 0.5n 12.5u 0 1n
meas tran qfs_fc avg v(qfs) from=0 to=1u
let q = (vector(8) + 1) * qfs_fc / 8
let amp = vector(8) * 0
let sw_bad = 0
let k = 0
repeat 8
  let th = 1e-6 + k*1.5e-6
  let tb = th - 0.25e-6
  let te = th + 0.8e-6
  meas tran sw_base avg v(out) from=$&tb to=$&th
  let ex_y = v(out)
  let ex_sign = -1
  let ex_need = 1
  let ex_from = th
  let ex_to = te
  let sw_min = sw_base
.include extremum.inc
  let sw_bad = sw_bad + 1 - ex_inside
  let sw_min = ex_v
  let sw_tmin = ex_t
  let amp[k] = 1000*(sw_base - sw_min)
  if k = 3
    let lev5 = sw_base - 0.05*(sw_base - sw_min)
    let hb = th
    let sw_tpk = sw_tmin
    if sw_base - sw_min > 1e-6
      meas tran sw_t5 when v(out)=$&lev5 fall=1 from=$&hb to=$&te
    else
      echo "Error: sweep: hit 4 does not fall below its baseline; no peaking time"
    end
  end
  if k = 7
    meas tran sw_svg0 avg v(xdut.svg) from=$&tb to=$&th
    let ex_y = v(xdut.svg)
    let ex_need = 0
    let ex_from = th
    let ex_to = te
    let ex_sign = 1
.include extremum.inc
    let sw_svgmax = ex_v
    let ex_sign = -1
.include extremum.inc
    let sw_svgmin = ex_v
  end
  let k = k + 1
end
* gain, INL and peaking only when every hit turned inside its window
if sw_bad = 0
  let mq = mean(q)
  let ma = mean(amp)
  let slope = mean((q - mq)*(amp - ma)) / mean((q - mq)*(q - mq))
  let icpt = ma - slope*mq
  let gain_mv_fc = slope
  let inl_pct = 100*vecmax(abs(amp - (icpt + slope*q))) / (icpt + slope*qfs_fc)
  let peaking_ns = 1e9*(sw_tpk - sw_t5)
end
let svg_exc_mv = 1000*(sw_svgmax - sw_svg0)
if sw_svg0 - sw_svgmin > sw_svgmax - sw_svg0
  let svg_exc_mv = 1000*(sw_svg0 - sw_svgmin)
end
print gain_mv_fc inl_pct peaking_ns svg_exc_mv
let amp_fs_mv = amp[7]
let amp_half_mv = amp[3]
print amp_half_mv amp_fs_mv
* the 8 points (charge in fC, amplitude in mV) into sweep_points.txt in the run folder, for the
* datasheet's plots (doc/plots.py); redirected, so nothing here is printed as a figure
echo "charge_fc amp_mv" > sweep_points.txt
let pt_k = 0
repeat 8
  let pt_q = q[pt_k]
  let pt_a = amp[pt_k]
  echo "$&pt_q $&pt_a" >> sweep_points.txt
  let pt_k = pt_k + 1
end
.endc
