opamp: shaper op-amp block bench (open loop, both uses broken in place, noise, step, start-up)
* Run: tools/run-deck benches/blocks/opamp.sp CORNER --out build/runs/opamp-CORNER; the open-loop
* copies (O: gain, GBW, noise, supply current, cascode margins; F, L: the ends of the common-mode
* range), each held at DC by a 1 kH / 1 F servo, are in benches/blocks/opamp_ol.sp. They were in this
* deck until slow_cold: there, with them, no operating point of any analysis converged (direct, gmin
* and source stepping all failed, on any guesses short of every node to 4 decimals), and the
* transient fallback cannot settle such a servo, so O's gain read 10 dB; with F and L alone moved out,
* O's did not converge at ss_fastpass. A use's feedback factor is its ugf over O's GBW.
* Each op-amp copy takes its IB from a 10 uA sink of a copy of the bias block (xschem/bias.sch) on the
* same supply, so IB follows the bias block's corner spread (0.68x to 1.5x); spare lines end in diodes. Passives of the uses are the kit's
* rppd and cmim (they follow the corner); the 4 pF, 0.5 pF and 2 pF loads are ideal.
* rppd w=0.5u: R = 140 + 513.8*l[um] Ohm; cmim: 1.5 fF/um2 + 40 aF/um of edge.
.include $ROOT/build/opamp.spice
.include $ROOT/build/bias.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
* bias lines: two copies of the bias block on vdd, one on
* R's ramped supply; each isrc line ends in an NMOS diode, each spare isnk line in a PMOS diode
xbias1 vdd 0 spo sa1 ibs iba ibb ibc sa2 bias
xpo spo spo vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbias2 vdd 0 ibe sb1 spf spl spb1 spb2 sb2 bias
xbias3 vddr 0 ibr sr1 spr1 spr2 spr3 spr4 sr2 bias
xna1 sa1 sa1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xna2 sa2 sa2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xnb1 sb1 sb1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xnb2 sb2 sb2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xnr1 sr1 sr1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xnr2 sr2 sr2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xpb1 spb1 spb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpf spf spf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpl spl spl vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb2 spb2 spb2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpr1 spr1 spr1 vddr vddr sg13_lv_pmos w=4u l=1u ng=1
xpr2 spr2 spr2 vddr vddr sg13_lv_pmos w=4u l=1u ng=1
xpr3 spr3 spr3 vddr vddr sg13_lv_pmos w=4u l=1u ng=1
xpr4 spr4 spr4 vddr vddr sg13_lv_pmos w=4u l=1u ng=1
vq45 q45 0 0.45
vq50 q50 0 0.5

* --- S: open loop without servo, same resistive load; DC transfer (gain against output level)
xs vdd 0 inps q45 outs ibs opamp
vins inps q45 dc 0
xrls outs q50 0 rppd w=0.5u l=58.1u b=0
xrfs outs q45 0 rppd w=0.5u l=116.5u b=0

* --- A: use (a), shaper stage 1 as built; loop broken at OUT (Tian: via, iia)
* INN: Cpz's 4 pF to a quiet 0.45 V node; OUT to INN: C1 0.5 pF cmim || R1 99 kOhm rppd; OUT: RIN
* 7.7 kOhm to 0.5 V (the biquad's input, whose far end CA holds), 0.5 pF
xa vdd 0 q45 inna outa iba opamp
via ra outa dc 0 ac 0
iia 0 outa dc 0 ac 0
cpa inna q45 4p
xcfa ra inna cap_cmim w=18.26u l=18.26u
xrfa ra inna 0 rppd w=0.5u l=195.5u b=0
xrla ra q50 0 rppd w=1u l=29.86u b=0
cla ra 0 0.5p

* --- B: use (b), the shaper's MFB biquad as built (gain -2.04, 4.4 MHz); loop broken at OUT
* RIN 7.7k in, CA 4 pF node to ground, RF 15.8k node to OUT, RB 41k node to INN, CB 0.5 pF INN to
* OUT; OUT: 2 pF (the follower's gate). Input: a 200 mV step up at 1.2 us and down at 2.0 us.
xb vdd 0 q50 innb outb ibb opamp
vib rb outb dc 0 ac 0
iib 0 outb dc 0 ac 0
vsb sb q50 dc 0 pulse(0 0.2 1.2u 1n 1n 0.8u 10u)
xr1b sb mb 0 rppd w=1u l=29.86u b=0
xr2b mb rb 0 rppd w=1u l=61.25u b=0
xr3b mb innb 0 rppd w=1u l=159.56u b=0
xc1b mb q50 cap_cmim w=51.6u l=51.6u
xc2b innb rb cap_cmim w=18.3u l=18.3u
clb rb 0 2p

* --- C: use (b) with CB doubled (1 pF), so a feedback factor about 1.5 times the use's; loop broken at
* OUT
xc vdd 0 q50 innc outc ibc opamp
vic rc outc dc 0 ac 0
iic 0 outc dc 0 ac 0
xr1c q50 mc 0 rppd w=1u l=29.86u b=0
xr2c mc rc 0 rppd w=1u l=61.25u b=0
xr3c mc innc 0 rppd w=1u l=159.56u b=0
xc1c mc q50 cap_cmim w=51.6u l=51.6u
xc2c innc rc cap_cmim w=25.8u l=25.8u
clc rc 0 2p

* --- E: use (b) closed, 20 mV input step (the linear reference for B's 200 mV step)
xe vdd 0 q50 inne oute ibe opamp
vse se q50 dc 0 pulse(0 0.02 1.2u 1n 1n 0.8u 10u)
xr1e se me 0 rppd w=1u l=29.86u b=0
xr2e me oute 0 rppd w=1u l=61.25u b=0
xr3e me inne 0 rppd w=1u l=159.56u b=0
xc1e me q50 cap_cmim w=51.6u l=51.6u
xc2e inne oute cap_cmim w=18.3u l=18.3u
cle oute 0 2p

* --- O, F, L: the open-loop copies: benches/blocks/opamp_ol.sp

* --- R: use (a) closed, supply and bias ramped from 0 in 1 us (start-up)
vddr vddr 0 pwl(0 0 1u {vdd})
xr vddr 0 q45 innr outr ibr opamp
cpr innr q45 4p
xcfr outr innr cap_cmim w=18.26u l=18.26u
xrfr outr innr 0 rppd w=0.5u l=195.5u b=0
xrlr outr q50 0 rppd w=1u l=29.86u b=0
clr outr 0 0.5p

* Operating-point guesses (initial values only; the solution is the solver's): the bias copies' running
* state, from the converged operating point at slow_cold (3 decimals).
.nodeset v(xbias1.p)=0.546 v(xbias1.n1)=0.291 v(xbias1.n2)=0.210 v(xbias1.nr)=0.036 v(xbias1.s)=0.032 v(xbias1.vcn)=0.498 v(xbias1.nb)=0.465 v(xbias1.vcp)=0.535 v(xbias1.xs)=0.189 v(xbias1.pb)=0.600 v(xbias1.yp)=0.975 v(xbias1.y1)=0.975 v(xbias1.y2)=0.975 v(xbias1.x1)=0.191 v(xbias1.x3)=0.191 v(xbias1.x4)=0.191 v(xbias1.x5)=0.191 v(xbias1.x6)=0.191
.nodeset v(xbias2.p)=0.546 v(xbias2.n1)=0.291 v(xbias2.n2)=0.210 v(xbias2.nr)=0.036 v(xbias2.s)=0.032 v(xbias2.vcn)=0.498 v(xbias2.nb)=0.465 v(xbias2.vcp)=0.535 v(xbias2.xs)=0.189 v(xbias2.pb)=0.600 v(xbias2.yp)=0.975 v(xbias2.y1)=0.975 v(xbias2.y2)=0.975 v(xbias2.x1)=0.191 v(xbias2.x3)=0.189 v(xbias2.x4)=0.189 v(xbias2.x5)=0.189 v(xbias2.x6)=0.189
.control
* ---------------- operating point
op
let vdd_v = v(vdd)
let out_a_v = v(outa)
let out_b_v = v(outb)
print vdd_v
print out_a_v out_b_v
let vtop = vdd_v - 0.2
let vmid = (0.15 + vdd_v - 0.2)/2
set vtop_s = "$&vtop"
set vmid_s = "$&vmid"

* ---------------- AC 1: Tian's voltage injection in A, B, C
alter via acmag=1
alter vib acmag=1
alter vic acmag=1
ac dec 40 100 3g
let tva = -v(outa)/v(ra)
let tvb = -v(outb)/v(rb)
let tvc = -v(outc)/v(rc)

* ---------------- AC 2: Tian's current injection; T = (Tv*Ti - 1)/(Tv + Ti + 2)
alter via acmag=0
alter vib acmag=0
alter vic acmag=0
alter iia acmag=1
alter iib acmag=1
alter iic acmag=1
ac dec 40 100 3g
let tia = (1 + i(via))/(-i(via))
let tib = (1 + i(vib))/(-i(vib))
let tic = (1 + i(vic))/(-i(vic))
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let tc = (ac1.tvc*tic - 1)/(ac1.tvc + tic + 2)
let tam = mag(ta)
let tbm = mag(tb)
let tcm = mag(tc)
let pha = 180/pi*ph(ta)
let phb = 180/pi*ph(tb)
let phc = 180/pi*ph(tc)
meas ac m_t0a find tam at=1k
meas ac m_fa when tam=1 fall=1
meas ac m_pa find pha when tam=1 fall=1
meas ac m_fb when tbm=1 fall=1
meas ac m_pb find phb when tbm=1 fall=1
meas ac m_fc when tcm=1 fall=1
meas ac m_pc find phc when tcm=1 fall=1
* gain margin: -|T| where the phase first reaches -180 deg (Im(T) changes sign, Re(T) < 0)
* above the unity-gain frequency; when the phase stays above -180 deg up to 3 GHz, -|T(3 GHz)| is
* printed instead, a lower bound of the margin
let nn = length(frequency) - 1
let imt = imag(ta)
let ret = real(ta)
let tdb = db(ta)
let k = 0
while real(frequency[k]) < m_fa
  let k = k + 1
end
let found = 0
while k < nn
  if imt[k]*imt[k+1] <= 0
    if ret[k] < 0
      let found = k
      let k = nn
    end
  end
  let k = k + 1
end
let gm_a_db = -tdb[nn]
if found > 0
  let gm_a_db = -tdb[found]
end
print gm_a_db
let imt = imag(tb)
let ret = real(tb)
let tdb = db(tb)
let k = 0
while real(frequency[k]) < m_fb
  let k = k + 1
end
let found = 0
while k < nn
  if imt[k]*imt[k+1] <= 0
    if ret[k] < 0
      let found = k
      let k = nn
    end
  end
  let k = k + 1
end
let gm_b_db = -tdb[nn]
if found > 0
  let gm_b_db = -tdb[found]
end
print gm_b_db
let imt = imag(tc)
let ret = real(tc)
let tdb = db(tc)
let k = 0
while real(frequency[k]) < m_fc
  let k = k + 1
end
let found = 0
while k < nn
  if imt[k]*imt[k+1] <= 0
    if ret[k] < 0
      let found = k
      let k = nn
    end
  end
  let k = k + 1
end
let gm_c_db = -tdb[nn]
if found > 0
  let gm_c_db = -tdb[found]
end
print gm_c_db
let pm_a_deg = 180 + m_pa
let ugf_a_mhz = m_fa/1e6
let pm_b_deg = 180 + m_pb
let ugf_b_mhz = m_fb/1e6
let pm_c_deg = 180 + m_pc
let ugf_c_mhz = m_fc/1e6
let loop_a_dc_db = db(m_t0a)
print pm_a_deg ugf_a_mhz loop_a_dc_db
print pm_b_deg ugf_b_mhz
print pm_c_deg ugf_c_mhz

* ---------------- transient: B's 200 mV step (E: 20 mV), and R's supply ramp
tran 0.5n 3u 0 1n
let dob = deriv(v(outb))
let doe = deriv(v(oute))
meas tran m_srf min dob from=1.2u to=2.0u
meas tran m_srr max dob from=2.0u to=2.8u
meas tran m_srf20 min doe from=1.2u to=2.0u
meas tran m_srr20 max doe from=2.0u to=2.8u
meas tran m_outb0 find v(outb) at=1.19u
meas tran m_outb1 find v(outb) at=1.99u
meas tran m_outr find v(outr) at=2.9u
meas tran m_outr_pk max v(outr) from=0 to=3u
let sr_fall_vus = -m_srf/1e6
let sr_rise_vus = m_srr/1e6
let sr_lin_ratio = (m_srf/m_srf20 + m_srr/m_srr20)/20
let step_b_mv = 1000*(m_outb1 - m_outb0)
let startup_out_v = m_outr
let startup_peak_v = m_outr_pk
print sr_fall_vus sr_rise_vus sr_lin_ratio step_b_mv
print startup_out_v startup_peak_v
* ---------------- open-loop DC transfer of S: gain against output level, offset (last: its sweep
* ends with S saturated, a state from which ngspice's next operating point failed at slow_cold)
dc vins -6m 6m 10u
let vo = v(outs)
let gdb = db(abs(deriv(vo)))
meas dc m_glo find gdb when vo=0.15
meas dc m_ghi find gdb when vo=$vtop_s
meas dc m_gmid find gdb when vo=$vmid_s
meas dc m_vos when vo=0.45
meas dc m_olev find vo at=0
let g3 = m_gmid - 3
meas dc m_vlo find vo when gdb=$&g3 rise=1
meas dc m_vhi find vo when gdb=$&g3 fall=last
let gain_mid_db = m_gmid
let swing_lo_db = m_glo - m_gmid
let swing_hi_db = m_ghi - m_gmid
let out_lin_lo_v = m_vlo
let out_lin_hi_v = m_vhi
let vos_sys_mv = m_vos*1000
let out_level_v = m_olev
print gain_mid_db swing_lo_db swing_hi_db out_lin_lo_v out_lin_hi_v
print vos_sys_mv out_level_v

.endc
.end
