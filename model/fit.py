"""groupstrip: the channel model's parameters for one corner, fitted to transistor runs of that corner.

    python3 model/fit.py --hit-high H.txt --hit-low L.txt --noise N20.txt N50.txt --cdet 20p 50p
                         --fit-cdet 20p --corner tt --out params.inc [--json params.json]

Inputs are ngspice wrdata tables (one scale, the vector names in the first line):
  hit runs (one a range, RANGE fixed, at the fit's strip capacitance): time, v(out), v(xdut.pa),
      v(in), i(vdd); a half-scale hit (HIT_Q of the range) starting at HIT_T, and in the high
      range's run a hit of OVER_Q at OVER_T, which drives OUT to its floor;
  noise runs (high range, one a strip capacitance): frequency, onoise_spectrum (V/rtHz at OUT, the
      input a current source at IN).
The model's equations are those of model/groupstrip.va, written here as C x' + G x = b i over the
nodes (vin, pa, s1, s2, s3, sh, u); a response is computed exactly for the piecewise-linear hit current
(scipy's lsim, first-order hold). The fit goes in three steps:
  1. the preamp, from PA in each range: cf (PA's step is Q/cf), cpa (its rise) and tauf (its decay);
  2. the shaper, from OUT in both ranges at once, with the preamp fixed: c1 (r1 c1, the real pole),
     tau2 (the op-amps' and the follower's bandwidth, two equal poles), w0 and q (the biquad), and per range the gain k and the pole-zero ratio kz (the tail);
  3. the noise, from the two spectra: en2, kf, in2, vout2 (the output's own, white at OUT) and vs2
     (the shaper's own after stage 1, white at the lumped poles' input) by non-negative least squares, with the transfer functions of steps 1 and 2
     at each strip capacitance.
Rest levels (vin0, vrest), the floor vmin and the supply current idd are read from the runs.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

HIT_T = 1e-6            # start of the half-scale hit in the fit runs (s)
HIT_Q = {"hi": 50e-15, "lo": 200e-15}
OVER_T = 4.5e-6         # the high range's overload hit
OVER_Q = 1e-12
PULSE = (1e-9, 3e-9, 1e-9)   # rise, flat, fall of a hit's current, as the benches write it
DT = 0.5e-9             # the fit's time grid
FIT_SPAN = 2.5e-6       # the window after each hit that the fit matches
NOISE_BAND = (1e4, 1e9) # frequencies of the noise fit (Hz)
LOAD_C = 2e-12          # the benches' load at OUT (the next stage's sampling capacitor), for rout's pole

# what the fit does not change: the design's values and the output stage
FIXED = {"gm": 0.065, "a0": 4000.0, "cin": 1.5e-12, "cpz": 4e-12, "r1": 96.1e3, "vsoft": 0.01, "rout": 500.0}
RANGES = ("hi", "lo")


class FitError(Exception):
    pass


def parse_value(text):
    """A SPICE number with a suffix (20p, 1.5u, 3meg)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    t = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if t.endswith(suffix):
            return float(t[: -len(suffix)]) * scale[suffix]
    return float(t)


def read_table(path, names):
    """ngspice wrdata table with one scale and vector names: returns {name: array} for the scale and
    each of `names`, failing on a missing file, a missing name, a garbled row or too few rows."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such run output")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise FitError(f"{path}: {len(lines)} lines, not a table")
    head = [h.lower() for h in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: {len(head)} names and rows of {data.shape[1]} values, or values not finite")
    table = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in head:
            raise FitError(f"{path}: no vector {name} (has {' '.join(head)})")
        table[name] = data[:, head.index(name.lower())]
    if np.any(np.diff(table["scale"]) <= 0):
        raise FitError(f"{path}: the scale does not increase")
    return table


def pulse_current(t, t0, q):
    """The benches' hit: current rising in 1 ns, flat 3 ns, falling in 1 ns, charge q."""
    rise, flat, fall = PULSE
    i = q / (flat + (rise + fall) / 2)
    return np.interp(t, [t0, t0 + rise, t0 + rise + flat, t0 + rise + flat + fall], [0, i, i, 0], left=0, right=0)


def range_params(p, rng):
    return {name: p[f"{name}_{rng}"] if f"{name}_{rng}" in p else p[name]
            for name in ("cf", "cpa", "tauf", "kz", "k", "gm", "a0", "cin", "cpz", "r1", "c1", "tau2", "w0", "q")}


def matrices(p, rng, cdet):
    """C, G and the input columns (a current into IN; a current into PA, the series noise) of the
    model's linear equations C x' + G x = b i, nodes (vin, pa, s1, s2, s3, sh, u), as in groupstrip.va."""
    r = range_params(p, rng)
    cf, rf = r["cf"], r["tauf"] / r["cf"]
    rpz = r["kz"] * r["tauf"] / r["cpz"]
    gm, gout = r["gm"], r["gm"] / r["a0"]
    C = np.zeros((7, 7))
    G = np.zeros((7, 7))
    C[0, :2] = [cdet + r["cin"] + cf, -cf]                  # IN
    G[0, :2] = [1 / rf, -1 / rf]
    C[1, :2] = [-cf, r["cpa"] + cf + r["cpz"]]              # PA
    G[1, :2] = [gm - 1 / rf, gout + 1 / rf + 1 / rpz]
    C[2, 1:3] = [r["cpz"], r["c1"]]                         # S1
    G[2, 1:3] = [1 / rpz, 1 / r["r1"]]
    C[3, 3] = r["tau2"]                                     # S2
    G[3, 2:4] = [-1, 1]
    C[4, 4] = r["tau2"]                                     # S3
    G[4, 3:5] = [-1, 1]
    C[5, 5] = 1 / r["w0"]                                   # SH
    G[5, 6] = -1
    C[6, 6] = 1 / r["w0"]                                   # U
    G[6, 4:7] = [r["k"], 1, 1 / r["q"]]
    b_in = np.array([1.0, 0, 0, 0, 0, 0, 0])
    b_pa = np.array([0, -1.0, 0, 0, 0, 0, 0])
    return C, G, b_in, b_pa


def response(p, rng, cdet, t, t0, q, node):
    """Deviation of a node ('pa' or 'sh') from rest for a hit of charge q starting at t0, on the
    uniform grid t."""
    C, G, b_in, _ = matrices(p, rng, cdet)
    Ci = np.linalg.inv(C)
    out = np.zeros((1, 7))
    out[0, {"pa": 1, "sh": 5}[node]] = 1
    system = signal.StateSpace(-Ci @ G, (Ci @ b_in)[:, None], out, np.zeros((1, 1)))
    _, y, _ = signal.lsim(system, pulse_current(t, t0, q), t, interp=True)
    return y


def transfer(p, rng, cdet, f):
    """|SH / i|^2 at frequencies f for a current into IN, for the series noise current gm*vn into
    PA (per V^2 of vn) and for a voltage in series at S2's input (the shaper's own). A current into stage 1's input (the shaper's own noise) has the same shape as
    one into IN above 1/tauf (the pole-zero cells pass cpz/cf of it), so in2 stands for both."""
    C, G, b_in, b_pa = matrices(p, rng, cdet)
    b_s2 = np.zeros(len(b_in))
    b_s2[3] = 1.0
    x = np.array([np.linalg.solve(2j * np.pi * fk * C + G, np.stack([b_in, b_pa * p["gm"], b_s2], axis=1))[5]
                  for fk in f])
    return np.abs(x[:, 0]) ** 2, np.abs(x[:, 1]) ** 2, np.abs(x[:, 2]) ** 2


def rest(table, name, before):
    sel = (table["scale"] > before - 0.3e-6) & (table["scale"] < before - 0.01e-6)
    if sel.sum() < 3:
        raise FitError(f"fewer than 3 samples of {name} in the 0.3 us before {before:g} s")
    return float(np.mean(table[name][sel]))


def on_grid(table, name, t0, span):
    t = np.arange(t0 - 20e-9, t0 + span, DT)
    if table["scale"][-1] < t[-1]:
        raise FitError(f"the run ends at {table['scale'][-1]:g} s, before {t[-1]:g} s")
    return t, np.interp(t, table["scale"], table[name])


def fit_preamp(p, rng, table, cdet):
    """Step 1: cf, cpa and tauf of one range from PA's response."""
    q = HIT_Q[rng]
    t, pa = on_grid(table, "v(xdut.pa)", HIT_T, FIT_SPAN)
    pa = pa - rest(table, "v(xdut.pa)", HIT_T)
    step = -pa.min()
    if step < 0.2 * q / 20e-12:
        raise FitError(f"PA's step in the {rng} range is {step * 1e3:.2f} mV: no hit seen")
    late = (t > HIT_T + 0.3e-6) & (pa < -0.05 * step)
    slope = np.polyfit(t[late], np.log(-pa[late]), 1)[0]
    start = np.log([q / step, 20e-12, -1 / slope])

    def resid(x):
        trial = dict(p, **{f"cf_{rng}": np.exp(x[0]), f"cpa_{rng}": np.exp(x[1]), f"tauf_{rng}": np.exp(x[2])})
        return (response(trial, rng, cdet, t, HIT_T, q, "pa") - pa) / step

    sol = optimize.least_squares(resid, start, x_scale=1.0, diff_step=1e-4)
    p[f"cf_{rng}"], p[f"cpa_{rng}"], p[f"tauf_{rng}"] = np.exp(sol.x)
    return float(np.sqrt(np.mean(sol.fun ** 2)))


def fit_shaper(p, tables, cdet):
    """Step 2: c1, w0, q (shared) and k, kz of each range from OUT's responses."""
    data = {}
    for rng in RANGES:
        t, out = on_grid(tables[rng], "v(out)", HIT_T, FIT_SPAN)
        out = out - rest(tables[rng], "v(out)", HIT_T)
        peak = -out.min()
        if peak < 0.01:
            raise FitError(f"OUT's pulse in the {rng} range is {peak * 1e3:.2f} mV: no hit seen")
        data[rng] = (t, out, peak)
    names = ["c1", "tau2", "w0", "q", "k_hi", "k_lo", "kz_hi", "kz_lo"]
    start = np.log([p[n] for n in names])

    def resid(x):
        trial = dict(p, **dict(zip(names, np.exp(x))))
        return np.concatenate([(response(trial, rng, cdet, t, HIT_T, HIT_Q[rng], "sh") - out) / peak
                               for rng, (t, out, peak) in data.items()])

    sol = optimize.least_squares(resid, start, diff_step=1e-4)
    p.update(dict(zip(names, np.exp(sol.x))))
    n = len(data["hi"][0])
    return {rng: float(np.sqrt(np.mean(part ** 2))) for rng, part in zip(RANGES, (sol.fun[:n], sol.fun[n:]))}


def fit_noise(p, spectra):
    """Step 3: en2, kf, in2, vout2 and vs2 from the output spectra {cdet: (f, V/rtHz)} of the high range.
    Non-negative least squares on the relative error of the spectrum, each frequency weighted by
    its share of the output's rms noise (the points are log-spaced, so a point's share is f S(f)):
    the fit holds the band where the noise is, not the decades where there is none."""
    rows, rhs = [], []
    for cdet, (f, vn) in spectra.items():
        sel = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
        if sel.sum() < 10:
            raise FitError(f"the noise run at {cdet:g} F has {sel.sum()} points in the fit's band")
        fk = f[sel]
        h_in, h_pa, h_s2 = transfer(p, "hi", cdet, fk)
        s = vn[sel] ** 2
        w = np.sqrt(fk * s / np.sum(fk * s))
        h_out = 1 / (1 + (2 * np.pi * fk * p["rout"] * LOAD_C) ** 2)
        rows.append(np.stack([h_pa, h_pa / fk, h_in, h_out, h_s2], axis=1) * (w / s)[:, None])
        rhs.append(w)
    a, b = np.concatenate(rows), np.concatenate(rhs)
    scale = np.abs(a).max(axis=0)
    if np.any(scale == 0):
        raise FitError("a noise source has no path to OUT")
    x, _ = optimize.nnls(a / scale, b)
    p["en2"], p["kf"], p["in2"], p["vout2"], p["vs2"] = x / scale
    return float(np.sqrt(np.sum((a @ (x / scale) - b) ** 2) / np.sum(b ** 2)))


def model_noise_rms(p, cdet, f):
    """The model's output noise (V rms) over the frequencies f (log-spaced), high range."""
    h_in, h_pa, h_s2 = transfer(p, "hi", cdet, f)
    h_out = 1 / (1 + (2 * np.pi * f * p["rout"] * LOAD_C) ** 2)
    s = p["en2"] * h_pa + p["kf"] * h_pa / f + p["in2"] * h_in + p["vout2"] * h_out + p["vs2"] * h_s2
    return float(np.sqrt(np.trapezoid(s, f)))


def fit(hits, noises, fit_cdet):
    """All the steps. hits: {rng: table}; noises: {cdet: table}. Returns (params, report)."""
    p = dict(FIXED, c1=0.5e-12, tau2=10e-9, w0=2 * np.pi * 4.54e6, q=0.52, k_hi=2.0, k_lo=2.0, kz_hi=1.0, kz_lo=1.0,
             cf_hi=2e-12, cf_lo=8e-12, cpa_hi=20e-12, cpa_lo=20e-12, tauf_hi=1e-6, tauf_lo=1e-6)
    report = {}
    for rng in RANGES:
        report[f"pa_rms_{rng}"] = fit_preamp(p, rng, hits[rng], fit_cdet)
    report.update({f"out_rms_{rng}": v for rng, v in fit_shaper(p, hits, fit_cdet).items()})
    spectra = {cdet: (t["scale"], t["onoise_spectrum"]) for cdet, t in noises.items()}
    report["noise_rms"] = fit_noise(p, spectra)
    for rng in RANGES:
        p[f"vrest_{rng}"] = rest(hits[rng], "v(out)", HIT_T)
    p["vin0"] = rest(hits["hi"], "v(in)", HIT_T)
    p["idd"] = -rest(hits["hi"], "i(vdd)", HIT_T)
    hi = hits["hi"]
    over = (hi["scale"] > OVER_T) & (hi["scale"] < OVER_T + 1e-6)
    if over.sum() < 10:
        raise FitError("the high range's run holds no overload window")
    p["vmin"] = float(hi["v(out)"][over].min())
    if p["vmin"] > p["vrest_hi"] - 0.3:
        raise FitError(f"the overload took OUT only to {p['vmin']:.3f} V: no floor reached")
    p["vmax"] = float(np.max(hi["v(vdd)"]))
    for cdet, (f, vn) in spectra.items():
        tr = float(np.sqrt(np.trapezoid(vn ** 2, f)))
        report[f"noise_uv_{cdet * 1e12:.0f}p"] = (tr * 1e6, model_noise_rms(p, cdet, f) * 1e6)
    return p, report


def model_card(p, corner, sources):
    """The include that puts the model in the channel's place: a .model card and a subcircuit channel."""
    names = ["vin0", "cin", "gm", "a0", "cf_hi", "cf_lo", "cpa_hi", "cpa_lo", "tauf_hi", "tauf_lo", "kz_hi", "kz_lo",
             "cpz", "r1", "c1", "tau2", "w0", "q", "k_hi", "k_lo", "vrest_hi", "vrest_lo", "vmin", "vmax", "vsoft", "rout",
             "idd", "en2", "kf", "in2", "vout2", "vs2"]
    lines = [f"* Generated by model/fit.py from transistor runs at {corner}: {', '.join(sources)}.",
             "* The channel's Verilog-A model (model/groupstrip.va, compiled to groupstrip.osdi by `make model`)",
             "* in the place of spice/channel.spice: load the OSDI file (pre_osdi), then include this file.",
             ".model groupstrip_fit groupstrip"]
    lines += [f"+ {n}={p[n]:.6e}" for n in names]
    lines += [".subckt channel VDD VSS IN RANGE OUT", "N1 VDD VSS IN RANGE OUT groupstrip_fit", ".ends channel"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--hit-high", required=True)
    ap.add_argument("--hit-low", required=True)
    ap.add_argument("--noise", nargs=2, required=True, metavar=("N1", "N2"))
    ap.add_argument("--cdet", nargs=2, required=True, metavar=("C1", "C2"), help="the noise runs' strip capacitances")
    ap.add_argument("--fit-cdet", required=True, help="the hit runs' strip capacitance")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    try:
        names = ["v(out)", "v(xdut.pa)", "v(in)", "i(vdd)", "v(vdd)"]
        hits = {"hi": read_table(a.hit_high, names), "lo": read_table(a.hit_low, names)}
        noises = {parse_value(c): read_table(n, ["onoise_spectrum"]) for c, n in zip(a.cdet, a.noise)}
        p, report = fit(hits, noises, parse_value(a.fit_cdet))
    except (FitError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(a.out).write_text(model_card(p, a.corner, [a.hit_high, a.hit_low, *a.noise]))
    if a.json:
        Path(a.json).write_text(json.dumps({"params": p, "report": report}, indent=1))
    for key, value in report.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
