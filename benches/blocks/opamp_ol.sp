opamp_ol: shaper op-amp block bench, the open-loop copies
* Run: tools/run-deck benches/blocks/opamp_ol.sp CORNER --out build/runs/opamp_ol-CORNER
* (benches/blocks/opamp.sp holds the uses; with these copies in it, its operating points did not
* converge at slow_cold). O, F and L: the op-amp open loop, each held at DC by a 1 kH / 1 F servo and
* on a 10 uA sink of one copy of the bias block (its corner spread; the spare lines end in diodes).
* O, inputs at 0.45 V with the load of use (a): gain, GBW, noise, supply current, cascode margins.
* F and L, inputs at 0.60 V and 0.30 V: the tail headroom (F), the pair's saturation margin and the
* gain at the ends of the common-mode range (at 1 kHz). A gain that shows an unsettled servo (O
* under 40 dB, F or L under 30 dB) prints an error line.
.include $ROOT/build/opamp.spice
.include $ROOT/build/bias.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vmo ibo ibo_b 0
xbias2 vdd 0 ibo_b sb1 ibf ibl spb1 spb2 sb2 bias
xnb1 sb1 sb1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xnb2 sb2 sb2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xpb1 spb1 spb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb2 spb2 spb2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vq60 q60 0 0.6
vq30 q30 0 0.3
vq45 q45 0 0.45
vq50 q50 0 0.5

* --- O: open loop (DC servo 1 kH / 1 F), the load of use (a); AC gain, GBW, noise, supply current.
* Each servo's 1 F returns to the input's own level, so that a transient operating point (where the
* plain one fails) starts it there: returned to ground, it held INN at 0 V and the copy saturated.
vddo vddo 0 {vdd}
xo vddo 0 inpo inno outo ibo opamp
vino inpo q45 dc 0 ac 0
lso outo inno 1k
cso inno q45 1
xrlo outo q50 0 rppd w=0.5u l=58.1u b=0
xrfo outo q45 0 rppd w=0.5u l=116.5u b=0
xcfo outo q45 cap_cmim w=25.8u l=25.8u
clo outo 0 0.5p

xf vdd 0 inpf innf outf ibf opamp
vinf inpf q60 dc 0 ac 0
lsf outf innf 1k
csf innf q60 1
clf outf 0 2p
xl vdd 0 inpl innl outl ibl opamp
vinl inpl q30 dc 0 ac 0
lsl outl innl 1k
csl innl q30 1
cll outl 0 2p

* Operating-point guesses (initial values only): the bias copy's running state and the copies'
* internal levels at ss -20 C (O's from its converged operating point at slow_cold).
.nodeset v(xbias2.p)=0.546 v(xbias2.n1)=0.291 v(xbias2.n2)=0.210 v(xbias2.nr)=0.036 v(xbias2.s)=0.032 v(xbias2.vcn)=0.498 v(xbias2.nb)=0.465 v(xbias2.vcp)=0.535 v(xbias2.xs)=0.189 v(xbias2.pb)=0.600 v(xbias2.yp)=0.975 v(xbias2.y1)=0.975 v(xbias2.y2)=0.975 v(xbias2.x1)=0.191 v(xbias2.x3)=0.191 v(xbias2.x4)=0.191 v(xbias2.x5)=0.191 v(xbias2.x6)=0.191
.nodeset v(xo.d1)=0.692 v(xo.g3)=0.330 v(xo.x)=0.546 v(xo.a3)=0.320 v(xo.a4)=0.314 v(xo.tail)=0.897 v(xo.nb)=0.305 v(xo.vbt)=0.636 v(outo)=0.449 v(inno)=0.449
.nodeset v(xf.d1)=0.69 v(xf.g3)=0.33 v(xf.x)=0.54 v(xf.a3)=0.32 v(xf.a4)=0.32 v(xf.tail)=1.05 v(outf)=0.6
.nodeset v(xl.d1)=0.69 v(xl.g3)=0.33 v(xl.x)=0.54 v(xl.a3)=0.32 v(xl.a4)=0.32 v(xl.tail)=0.75 v(outl)=0.3
.control
op
let vdd_v = v(vdd)
let idd_ua = -i(vddo)*1e6
let ib_line_ua = i(vmo)*1e6
* cascode saturation margins at the rest point of O (OUT at 0.45 V)
let m3_margin_mv = 1000*(@n.xo.xm3.nsg13_lv_nmos[vds] - @n.xo.xm3.nsg13_lv_nmos[vdss])
let m3c_margin_mv = 1000*(@n.xo.xm3c.nsg13_lv_nmos[vds] - @n.xo.xm3c.nsg13_lv_nmos[vdss])
let m4_margin_mv = 1000*(@n.xo.xm4.nsg13_lv_nmos[vds] - @n.xo.xm4.nsg13_lv_nmos[vdss])
let m4c_margin_mv = 1000*(@n.xo.xm4c.nsg13_lv_nmos[vds] - @n.xo.xm4c.nsg13_lv_nmos[vdss])
let vx_v = v(xo.x)
* offset by the kit's Pelgrom figures: 2.2 mV um (PMOS), 3.9 mV um (NMOS), with the simulated gm
let gm1_ms = @n.xo.xm1.nsg13_lv_pmos[gm]*1000
let gm3_ms = @n.xo.xm3.nsg13_lv_nmos[gm]*1000
let svt_pair_mv = 2.2/sqrt(360*1)
let svt_load_mv = 3.9/sqrt(120*1)
let svt_load_in_mv = svt_load_mv*gm3_ms/gm1_ms
let sigma_vos_mv = sqrt(2*svt_pair_mv*svt_pair_mv + 2*svt_load_in_mv*svt_load_in_mv)
print vdd_v idd_ua ib_line_ua
print m3_margin_mv m3c_margin_mv m4_margin_mv m4c_margin_mv vx_v
print gm1_ms gm3_ms svt_pair_mv svt_load_mv sigma_vos_mv
* tail headroom with the inputs at 0.60 V: VSD(tail) - Vdsat(tail) >= 40 mV is the budget line
let vsg_pair_v = abs(@n.xf.xm1.nsg13_lv_pmos[vgs])
let vdsat_tail_v = @n.xf.xmt.nsg13_lv_pmos[vdss]
let tail_margin_mv = 1000*(abs(@n.xf.xmt.nsg13_lv_pmos[vds]) - vdsat_tail_v)
* input pair's saturation margin VSD - Vdsat (M2, drain at X) at 0.30 V and at 0.60 V
let pair_margin_03_mv = 1000*(abs(@n.xl.xm2.nsg13_lv_pmos[vds]) - @n.xl.xm2.nsg13_lv_pmos[vdss])
let pair_margin_06_mv = 1000*(abs(@n.xf.xm2.nsg13_lv_pmos[vds]) - @n.xf.xm2.nsg13_lv_pmos[vdss])
let out_f_v = v(outf)
let out_l_v = v(outl)
print vsg_pair_v vdsat_tail_v tail_margin_mv
print pair_margin_03_mv pair_margin_06_mv out_f_v out_l_v
alter vino acmag=1
alter vinf acmag=1
alter vinl acmag=1
ac dec 40 100 3g
* dec 40 from 100 Hz: index 40 = 1 kHz
let a0_vcm06_db = db(v(outf)[40])
let a0_vcm03_db = db(v(outl)[40])
let aol = db(v(outo))
meas ac m_a0 find aol at=1k
meas ac m_a10 find aol at=10meg
meas ac m_f0 when aol=0
let a0_db = m_a0
let gbw_mhz = 10*exp(m_a10/20*ln(10))
let f0db_mhz = m_f0/1e6
print a0_db gbw_mhz f0db_mhz
if a0_db < 40
  echo "Error: O's open-loop gain is under 40 dB: its servo did not settle (operating point)"
end
print a0_vcm06_db a0_vcm03_db
if a0_vcm06_db < 30
  echo "Error: F's open-loop gain is under 30 dB: its servo did not settle (operating point)"
end
if a0_vcm03_db < 30
  echo "Error: L's open-loop gain is under 30 dB: its servo did not settle (operating point)"
end
alter vino acmag=0
alter vinf acmag=0
alter vinl acmag=0

* ---------------- noise of O, referred to its input
noise v(outo) vino dec 20 10 100meg
setplot previous
let vn = inoise_spectrum
* dec 20 from 10 Hz: index 60 = 10 kHz, 80 = 100 kHz, 100 = 1 MHz, 120 = 10 MHz
let seg = vn[100,126]
let white = vecmin(seg)
let vn_10k_nv = vn[60]*1e9
let vn_100k_nv = vn[80]*1e9
let vn_1m_nv = vn[100]*1e9
let vn_white_nv = white*1e9
* 1/f corner: where the density is sqrt(2) times the white floor (log interpolation)
let k = 0
while vn[k] > 1.41421356*white
  let k = k + 1
end
let y0 = ln(vn[k-1]/(1.41421356*white))
let y1 = ln(vn[k]/(1.41421356*white))
let fc_khz = exp(ln(frequency[k-1]) + (ln(frequency[k]) - ln(frequency[k-1]))*y0/(y0 - y1))/1000
print vn_10k_nv vn_100k_nv vn_1m_nv vn_white_nv fc_khz

.endc
.end
