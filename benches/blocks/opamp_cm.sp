opamp_cm: shaper op-amp block bench, second half: open loop at the ends of the common-mode range
* Run: tools/run-deck benches/blocks/opamp_cm.sp CORNER --out build/runs/opamp_cm-CORNER
* (benches/blocks/opamp.sp holds the rest; the two copies here did not let that deck's operating
* points converge at slow_cold). F and L: the op-amp open loop, held at DC by a 1 kH / 1 F servo,
* with the inputs at 0.60 V and 0.30 V, each on a 10 uA sink of one copy of the bias block (its
* corner spread); the spare lines end in diodes. F gives the tail headroom, F and L the pair's
* saturation margin and the gain there (at 1 kHz). A gain under 30 dB (a servo that did not settle)
* prints an error line.
.include $ROOT/build/opamp.spice
.include $ROOT/build/bias.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xbias2 vdd 0 spe sb1 ibf ibl spb1 spb2 sb2 bias
xnb1 sb1 sb1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xnb2 sb2 sb2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xpe spe spe vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb1 spb1 spb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xpb2 spb2 spb2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vq60 q60 0 0.6
vq30 q30 0 0.3

* Each servo's 1 F returns to the input's own level, so a transient operating point starts it there.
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
* internal levels at ss -20 C.
.nodeset v(xbias2.p)=0.546 v(xbias2.n1)=0.291 v(xbias2.n2)=0.205 v(xbias2.nr)=0.036 v(xbias2.s)=0.032 v(xbias2.vcn)=0.516 v(xbias2.nb)=0.406 v(xbias2.xm)=0.201 v(xbias2.vcp)=0.509 v(xbias2.xs)=0.204 v(xbias2.pb)=0.6 v(xbias2.yp)=0.997
.nodeset v(xf.d1)=0.69 v(xf.g3)=0.33 v(xf.x)=0.54 v(xf.a3)=0.32 v(xf.a4)=0.32 v(xf.tail)=1.05 v(outf)=0.6
.nodeset v(xl.d1)=0.69 v(xl.g3)=0.33 v(xl.x)=0.54 v(xl.a3)=0.32 v(xl.a4)=0.32 v(xl.tail)=0.75 v(outl)=0.3
.control
op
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
alter vinf acmag=1
alter vinl acmag=1
ac dec 40 100 3g
* dec 40 from 100 Hz: index 40 = 1 kHz
let a0_vcm06_db = db(v(outf)[40])
let a0_vcm03_db = db(v(outl)[40])
print a0_vcm06_db a0_vcm03_db
if a0_vcm06_db < 30
  echo "Error: F's open-loop gain is under 30 dB: its servo did not settle (operating point)"
end
if a0_vcm03_db < 30
  echo "Error: L's open-loop gain is under 30 dB: its servo did not settle (operating point)"
end
.endc
.end
