bias: start-up ramps, output currents, own current, settling, supply step, output resistance
* Block bench of xschem/bias.sch (build/bias.spice), a plain ngspice deck:
*   tools/run-deck benches/blocks/bias.sp CORNER --out build/runs/bias-CORNER
* Three copies of the block, every node at 0 V at t = 0 (tran ... uic):
*   A: supply ramp 0 -> vdd in 1 us; at 40 us a +50 mV supply step (10 ns edge), back at 70 us.
*   B: supply ramp 0 -> vdd in 100 us; read at 239 us.
*   D: supply ramp 0 -> vdd in 1 us; each output pin held by a source at the edge of its stated
*      range until 100 us (isnk 0.37 V, isrc VDD - 0.30 V), then at the low end of its working range
*      from 101 us, then swept to the high end between 120 and 220 us (isnk 0.55 -> 0.85 V, isrc
*      0.30 -> 0.60 V).
* A and B load each isnk pin with a PMOS diode w=4u l=1u from the supply and each isrc pin with an
* NMOS diode w=2u l=1u to ground, as at the far end of each bias line.
* Printed (name = value): each output current after each ramp (uA), the block's own current
* (supply current less the two isrc outputs, uA), the time from t = 0 after which every output stays
* within 2 % of its read value (us), the start-up branch currents once running, the pin sweep, the
* current at the edge of each pin's stated range against the working range's low end (isnk at 0.37 V
* against 0.55 V, isrc at VDD - 0.30 V against 0.30 V; percent, within 1 % is the claim), the
* supply-step response of the reference (v(nr) = I_ref * R1) and the loop gain at DC.
.include $ROOT/build/bias.spice
.option method=gear reltol=1e-4

.subckt bias_loads vs isnk_pa isrc_pa isnk_rep isnk_op1 isnk_op2 isnk_out isrc_out
V1 d1 isnk_pa 0
XL1 d1 d1 vs vs sg13_lv_pmos w=4u l=1u ng=1
V4 d4 isnk_rep 0
XL4 d4 d4 vs vs sg13_lv_pmos w=4u l=1u ng=1
V5 d5 isnk_op1 0
XL5 d5 d5 vs vs sg13_lv_pmos w=4u l=1u ng=1
V6 d6 isnk_op2 0
XL6 d6 d6 vs vs sg13_lv_pmos w=4u l=1u ng=1
V7 d7 isnk_out 0
XL7 d7 d7 vs vs sg13_lv_pmos w=4u l=1u ng=1
V3 isrc_pa d3 0
XL3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1
V8 isrc_out d8 0
XL8 d8 d8 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ends

VA sa 0 pwl(0 0 1u {vdd} 40u {vdd} 40.01u {vdd+0.05} 70u {vdd+0.05} 70.01u {vdd})
VMA sa sab 0
XA sab 0 a1 a3 a4 a5 a6 a7 a8 bias
XLA sa a1 a3 a4 a5 a6 a7 a8 bias_loads

VB sb 0 pwl(0 0 100u {vdd})
VMB sb sbb 0
XB sbb 0 b1 b3 b4 b5 b6 b7 b8 bias
XLB sb b1 b3 b4 b5 b6 b7 b8 bias_loads

VD sd 0 pwl(0 0 1u {vdd})
XD sd 0 dk1 dc3 dk4 dk5 dk6 dk7 dc8 bias
VK dk 0 pwl(0 0 1u 0.37 100u 0.37 101u 0.55 120u 0.55 220u 0.85)
VK1 dk dk1 0
VK4 dk dk4 0
VK5 dk dk5 0
VK6 dk dk6 0
VK7 dk dk7 0
VC dc 0 pwl(0 0 1u {vdd-0.30} 100u {vdd-0.30} 101u 0.30 120u 0.30 220u 0.60)
VC3 dc3 dc 0
VC8 dc8 dc 0

.control
set noaskquit
save all @n.xa.xmn1.nsg13_lv_nmos[gm] @n.xa.xmn2.nsg13_lv_nmos[gm] @n.xa.xmn2.nsg13_lv_nmos[gmb] @n.xa.xmn2.nsg13_lv_nmos[ids] @n.xa.xms3.nsg13_lv_pmos[ids] @n.xa.xms1.nsg13_lv_nmos[ids] @n.xb.xms3.nsg13_lv_pmos[ids] @n.xb.xms1.nsg13_lv_nmos[ids]
tran 10n 240u 0 20n uic

* --- output currents after each ramp (A before its step, B at the end) ---
meas tran ra1 find i(v.xla.v1) at=39u
meas tran ra3 find i(v.xla.v3) at=39u
meas tran ra4 find i(v.xla.v4) at=39u
meas tran ra5 find i(v.xla.v5) at=39u
meas tran ra6 find i(v.xla.v6) at=39u
meas tran ra7 find i(v.xla.v7) at=39u
meas tran ra8 find i(v.xla.v8) at=39u
meas tran rasup find i(vma) at=39u
meas tran rb1 find i(v.xlb.v1) at=239u
meas tran rb3 find i(v.xlb.v3) at=239u
meas tran rb4 find i(v.xlb.v4) at=239u
meas tran rb5 find i(v.xlb.v5) at=239u
meas tran rb6 find i(v.xlb.v6) at=239u
meas tran rb7 find i(v.xlb.v7) at=239u
meas tran rb8 find i(v.xlb.v8) at=239u
meas tran rbsup find i(vmb) at=239u
let ramp1u_isnk_pa_ua = ra1*1e6
let ramp1u_isrc_pa_ua = ra3*1e6
let ramp1u_isnk_rep_ua = ra4*1e6
let ramp1u_isnk_op1_ua = ra5*1e6
let ramp1u_isnk_op2_ua = ra6*1e6
let ramp1u_isnk_out_ua = ra7*1e6
let ramp1u_isrc_out_ua = ra8*1e6
let ramp1u_own_ua = (rasup - ra3 - ra8)*1e6
let ramp100u_isnk_pa_ua = rb1*1e6
let ramp100u_isrc_pa_ua = rb3*1e6
let ramp100u_isnk_rep_ua = rb4*1e6
let ramp100u_isnk_op1_ua = rb5*1e6
let ramp100u_isnk_op2_ua = rb6*1e6
let ramp100u_isnk_out_ua = rb7*1e6
let ramp100u_isrc_out_ua = rb8*1e6
let ramp100u_own_ua = (rbsup - rb3 - rb8)*1e6

* --- settling: last time (from t = 0) at which any output is outside 2 % of its read value ---
let oa = (abs(i(v.xla.v1)/ra1-1) gt 0.02) + (abs(i(v.xla.v3)/ra3-1) gt 0.02) + (abs(i(v.xla.v4)/ra4-1) gt 0.02) + (abs(i(v.xla.v5)/ra5-1) gt 0.02) + (abs(i(v.xla.v6)/ra6-1) gt 0.02) + (abs(i(v.xla.v7)/ra7-1) gt 0.02) + (abs(i(v.xla.v8)/ra8-1) gt 0.02)
let ob = (abs(i(v.xlb.v1)/rb1-1) gt 0.02) + (abs(i(v.xlb.v3)/rb3-1) gt 0.02) + (abs(i(v.xlb.v4)/rb4-1) gt 0.02) + (abs(i(v.xlb.v5)/rb5-1) gt 0.02) + (abs(i(v.xlb.v6)/rb6-1) gt 0.02) + (abs(i(v.xlb.v7)/rb7-1) gt 0.02) + (abs(i(v.xlb.v8)/rb8-1) gt 0.02)
let ramp1u_settle_us = vecmax(time*(time lt 39u)*(oa gt 0))*1e6
let ramp100u_settle_us = vecmax(time*(ob gt 0))*1e6

* --- right state: all 14 outputs within 5 % of their mean, which is above 5 uA ---
let rall = vector(14)
let rall[0] = ra1
let rall[1] = ra3
let rall[2] = ra4
let rall[3] = ra5
let rall[4] = ra6
let rall[5] = ra7
let rall[6] = ra8
let rall[7] = rb1
let rall[8] = rb3
let rall[9] = rb4
let rall[10] = rb5
let rall[11] = rb6
let rall[12] = rb7
let rall[13] = rb8
let rmean = mean(rall)
let out_min_ua = vecmin(rall)*1e6
let out_max_ua = vecmax(rall)*1e6
let startup_ok = (vecmax(abs(rall/rmean-1)) lt 0.05)*(rmean gt 5u)

* --- start-up branch once running: pull-up MS3 and injector MS1 (nA) ---
meas tran pua find @n.xa.xms3.nsg13_lv_pmos[ids] at=39u
meas tran pub find @n.xb.xms3.nsg13_lv_pmos[ids] at=239u
meas tran inja find @n.xa.xms1.nsg13_lv_nmos[ids] at=39u
meas tran injb find @n.xb.xms1.nsg13_lv_nmos[ids] at=239u
meas tran sna find v(xa.s) at=39u
meas tran snb find v(xb.s) at=239u
let ramp1u_startup_node_mv = sna*1e3
let ramp100u_startup_node_mv = snb*1e3
let ramp1u_startup_pullup_na = abs(pua)*1e9
let ramp100u_startup_pullup_na = abs(pub)*1e9
let ramp1u_startup_inject_na = abs(inja)*1e9
let ramp100u_startup_inject_na = abs(injb)*1e9

* --- output resistance: copy D, all pins swept over their range ---
meas tran dk_lo find i(vk1) at=118u
meas tran dk_hi find i(vk1) at=230u
meas tran dc_lo find i(vc3) at=118u
meas tran dc_hi find i(vc3) at=230u
let isnk_pin_sweep_pct = (dk_hi/dk_lo-1)*100
let isnk_rout_mohm = 0.30/abs(dk_hi-dk_lo)*1e-6
let isrc_pin_sweep_pct = (dc_hi/dc_lo-1)*100
let isrc_rout_mohm = 0.30/abs(dc_hi-dc_lo)*1e-6
* --- the edge of each pin's stated range (copy D before 100 us) against the working range's low end ---
meas tran dk_edge find i(vk1) at=99u
meas tran dc_edge find i(vc3) at=99u
let isnk_at_037_pct = (dk_edge/dk_lo-1)*100
let isrc_at_vdd030_pct = (dc_edge/dc_lo-1)*100

* --- supply step of +50 mV at 40 us, back at 70 us (copy A) ---
* output isnk_pa: DC shift per step; reference v(xa.nr): settling to 0.05 % and any ringing
* past the final value (percent of the step's shift; 0 for a monotonic return after the kick)
meas tran so0 find i(v.xla.v1) at=39.9u
meas tran so1 find i(v.xla.v1) at=69.9u
meas tran sr0 find v(xa.nr) at=39.9u
meas tran sr1 find v(xa.nr) at=69.9u
meas tran sr2 find v(xa.nr) at=239u
meas tran srmin min v(xa.nr) from=40.05u to=69.9u
meas tran srmax max v(xa.nr) from=70.05u to=239u
let step_out_shift_pct = (so1/so0-1)*100
let step_ref_shift_pct = (sr1/sr0-1)*100
let wu = (time gt 40u)*(time lt 69.9u)
let wd = (time gt 70u)*(time lt 239u)
let ou = abs(v(xa.nr)/sr1-1) gt 0.0005
let od = abs(v(xa.nr)/sr2-1) gt 0.0005
let step_up_settle_ns = (vecmax(time*wu*ou)-40u)*1e9
let step_dn_settle_ns = (vecmax(time*wd*od)-70u)*1e9
let step_up_ring_pct = (sr1-srmin)/(sr1-sr0)*100
let step_dn_ring_pct = (srmax-sr2)/(sr1-sr2)*100

print ramp1u_isnk_pa_ua ramp1u_isrc_pa_ua ramp1u_isnk_rep_ua ramp1u_isnk_op1_ua ramp1u_isnk_op2_ua ramp1u_isnk_out_ua ramp1u_isrc_out_ua
print ramp1u_own_ua ramp1u_settle_us ramp1u_startup_node_mv ramp1u_startup_pullup_na ramp1u_startup_inject_na
print ramp100u_isnk_pa_ua ramp100u_isrc_pa_ua ramp100u_isnk_rep_ua ramp100u_isnk_op1_ua ramp100u_isnk_op2_ua ramp100u_isnk_out_ua ramp100u_isrc_out_ua
print ramp100u_own_ua ramp100u_settle_us ramp100u_startup_node_mv ramp100u_startup_pullup_na ramp100u_startup_inject_na
print out_min_ua out_max_ua startup_ok
print isnk_pin_sweep_pct isnk_rout_mohm isrc_pin_sweep_pct isrc_rout_mohm
print isnk_at_037_pct isrc_at_vdd030_pct
print step_out_shift_pct step_ref_shift_pct step_up_settle_ns step_dn_settle_ns step_up_ring_pct step_dn_ring_pct

* --- loop gain of the core at DC, from the small-signal values of copy A at 39 us (a positive
* loop: it must stay below 1): T0 = gm(MN2) / (1 + (gm + gmb)(MN2) * R1) / gm(MN1), R1 = v(nr)/I(MN2)
meas tran g1 find @n.xa.xmn1.nsg13_lv_nmos[gm] at=39u
meas tran g2 find @n.xa.xmn2.nsg13_lv_nmos[gm] at=39u
meas tran gb2 find @n.xa.xmn2.nsg13_lv_nmos[gmb] at=39u
meas tran id2 find @n.xa.xmn2.nsg13_lv_nmos[ids] at=39u
meas tran vnr find v(xa.nr) at=39u
let loop_gain_dc = g2/(1+(g2+gb2)*vnr/abs(id2))/g1
print loop_gain_dc
.endc
.end
