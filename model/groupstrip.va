// groupstrip: behavioural model of one channel (charge-sensitive preamplifier with triode-FET
// reset and pole-zero cancellation, shaper, output follower), for system-level decks.
//
// Ports as the transistor channel's subcircuit: VDD VSS IN RANGE OUT. RANGE below VDD/2 is the high
// range (Cf = cf_hi, 3.0 mV/fC), above it the low range (cf_lo, 0.75 mV/fC). Every internal node is
// a small-signal deviation from rest (volts), so a range change stores no charge in the model.
// Every reactive term is written as ddt of a charge (ddt(cf * v), not cf * ddt(v)): the range's
// values depend on V(RANGE), and a voltage-dependent factor in front of ddt makes OpenVAF add an
// implicit node that holds dv/dt (about 1e6 V/s), whose error control stalled the time step.
// Continuous time only (ddt on internal nodes): OpenVAF compiles cross, timer, transition, idtmod
// and absdelay but gets them wrong.
//
// The equations, from the strip to OUT (x' is ddt(x); vin = V(IN) - vin0):
//   IN    i_strip = cin vin' + i_f,  i_f = cf (vin - pa)' + (vin - pa)/rf          (feedback Cf || Rf)
//   PA    0 = cpa pa' + gm vin + gm/a0 pa - i_f + i_pz                              (preamp: gm, A0)
//         i_pz = cpz pa' + pa/rpz,  rpz = kz tauf/cpz, tauf = rf cf               (pole-zero cells)
//         (kz = 1 cancels the pole exactly; kz != 1 leaves a tail of time constant tauf)
//   S1    0 = c1 s1' + s1/r1 + i_pz                                                (stage 1, into SVG)
//   S2,S3 tau2 s2' + s2 = s1, tau2 s3' + s3 = s2    (the op-amps' and the follower's own bandwidth,
//         lumped as two equal real poles)
//   SH    sh'' + (w0/q) sh' + w0^2 sh = -k w0^2 s3                                  (biquad, gain k)
//   OUT   rest level vrest, the swing limited to vmin..vmax, output resistance rout
// A charge Q at IN thus gives S1 a step of about (cpz/cf) Q/c1 decaying with r1 c1, shaped by the
// biquad: the peak is about k (cpz/cf) Q/c1 times the shaping's own peak factor.
// Noise (for .noise; ngspice's devices are silent in transient): series white en2 (V^2/Hz) and
// 1/f kf/f (V^2) at the preamp's input, a parallel current in2 (A^2/Hz) at IN (it stands for the
// shaper's own noise at stage 1's input, which reaches OUT in the same shape), the shaper's own after
// stage 1, vs2 (V^2/Hz) at S2's input, and the output's own, vout2 (V^2/Hz) at OUT.
// Parameters per range end in _hi or _lo; model/fit.py writes them for a corner from transistor runs.

`include "constants.vams"
`include "disciplines.vams"

module groupstrip(VDD, VSS, IN, RANGE, OUT);
    inout VDD, VSS, IN, RANGE, OUT;
    electrical VDD, VSS, IN, RANGE, OUT;
    electrical pa, s1, s2, s3, sh, u;

    // preamp
    parameter real vin0 = 0.3 from (0:inf);           // IN's rest level (V above VSS)
    parameter real cin = 1.5e-12 from [0:inf);        // input device and wiring at IN (F)
    parameter real gm = 0.065 from (0:inf);           // input transconductance (S)
    parameter real a0 = 4000 from (1:inf);            // DC gain of the preamp (72 dB)
    parameter real cf_hi = 2e-12 from (0:inf);        // feedback capacitance, high range (F)
    parameter real cf_lo = 8e-12 from (0:inf);        // low range
    parameter real cpa_hi = 20e-12 from (0:inf);      // load at PA as the loop sees it (sets the rise)
    parameter real cpa_lo = 20e-12 from (0:inf);
    parameter real tauf_hi = 1e-6 from (0:inf);       // feedback time constant rf cf (s)
    parameter real tauf_lo = 1e-6 from (0:inf);
    parameter real kz_hi = 1.0 from (0:inf);          // pole-zero: rpz cpz / (rf cf)
    parameter real kz_lo = 1.0 from (0:inf);
    parameter real cpz = 4e-12 from (0:inf);          // pole-zero capacitor (F)
    // shaper
    parameter real r1 = 96.1e3 from (0:inf);          // stage 1 feedback resistor (Ohm)
    parameter real c1 = 0.5e-12 from (0:inf);         // stage 1 feedback capacitor (F): r1 c1 is the real pole
    parameter real tau2 = 10e-9 from (0:inf);         // the two lumped poles of the op-amps and follower (s)
    parameter real w0 = 2.85e7 from (0:inf);          // biquad natural frequency (rad/s)
    parameter real q = 0.51 from (0:inf);             // biquad quality factor
    parameter real k_hi = 2.0 from (0:inf);           // biquad (and follower) gain, high range
    parameter real k_lo = 2.0 from (0:inf);
    // output
    parameter real vrest_hi = 1.05 from (0:inf);      // OUT at rest (V above VSS)
    parameter real vrest_lo = 1.05 from (0:inf);
    parameter real vmin = 0.3 from (0:inf);           // lowest OUT (the shaper's floor)
    parameter real vmax = 1.2 from (0:inf);           // highest OUT
    parameter real vsoft = 0.01 from (0:inf);         // width of the limits' bend (V)
    parameter real rout = 500 from (0:inf);           // output resistance (Ohm)
    parameter real idd = 6e-3 from [0:inf);           // supply current at rest (A)
    // noise
    parameter real en2 = 1e-18 from [0:inf);          // series white (V^2/Hz)
    parameter real kf = 0 from [0:inf);               // series 1/f (V^2)
    parameter real in2 = 0 from [0:inf);              // parallel (A^2/Hz)
    parameter real vout2 = 0 from [0:inf);            // the output's own, white at OUT behind rout (V^2/Hz)
    parameter real vs2 = 0 from [0:inf);              // the shaper's own after stage 1, at S2's input (V^2/Hz)

    real cf, cpa, tauf, kz, k, vrest, rf, rpz, vin, i_f, i_pz, lo, hi, x, y, zh, zl;

    analog begin
        if (V(RANGE, VSS) > 0.5 * V(VDD, VSS)) begin
            cf = cf_lo; cpa = cpa_lo; tauf = tauf_lo; kz = kz_lo; k = k_lo; vrest = vrest_lo;
        end else begin
            cf = cf_hi; cpa = cpa_hi; tauf = tauf_hi; kz = kz_hi; k = k_hi; vrest = vrest_hi;
        end
        rf = tauf / cf;
        rpz = kz * tauf / cpz;

        // preamp and its feedback
        vin = V(IN, VSS) - vin0;
        i_f = ddt(cf * (vin - V(pa))) + (vin - V(pa)) / rf;
        I(IN, VSS) <+ ddt(cin * V(IN, VSS)) + i_f;
        i_pz = ddt(cpz * V(pa)) + V(pa) / rpz;
        I(pa) <+ ddt(cpa * V(pa)) + gm * vin + gm / a0 * V(pa) - i_f + i_pz;
        I(pa) <+ white_noise(gm * gm * en2, "series");
        I(pa) <+ flicker_noise(gm * gm * kf, 1.0, "series_1f");
        I(IN, VSS) <+ white_noise(in2, "parallel");

        // stage 1 (its virtual ground takes i_pz), the lumped poles and the biquad (u = sh'/w0)
        I(s1) <+ ddt(c1 * V(s1)) + V(s1) / r1 + i_pz;
        I(sh) <+ ddt(V(sh)) / w0 - V(u);
        I(s2) <+ ddt(tau2 * V(s2)) + V(s2) - V(s1);
        I(s2) <+ white_noise(vs2, "shaper");
        I(s3) <+ ddt(tau2 * V(s3)) + V(s3) - V(s2);
        I(u) <+ ddt(V(u)) / w0 + V(u) / q + V(sh) + k * V(s3);

        // output: rest level and a soft limit to vmin..vmax
        lo = vmin - vrest;
        hi = vmax - vrest;
        x = V(sh);
        // softplus(z) = ln(1 + exp(z)), written so that it never overflows
        zh = (x - hi) / vsoft;
        zl = (lo - x) / vsoft;
        y = x - vsoft * (max(zh, 0.0) + ln(1 + exp(-abs(zh)))) + vsoft * (max(zl, 0.0) + ln(1 + exp(-abs(zl))));
        I(OUT, VSS) <+ (V(OUT, VSS) - vrest - y) / rout;
        I(OUT, VSS) <+ white_noise(vout2 / (rout * rout), "output");
        I(VDD, VSS) <+ idd;
    end
endmodule
