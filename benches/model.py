"""groupstrip model bench: the Verilog-A model fitted at this corner and compared with the transistors.

Environment as signoff sets it for a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST (the channel's
leaves, csa_core from its extraction), SIGNOFF_DIR, SIGNOFF_CDET (the strip, 20 pF for the row),
SIGNOFF_CORNER. Needs build/groupstrip.osdi (`make model`). In SIGNOFF_DIR, one ngspice run a deck,
one thread each, four at a time:
  transistors: hit_hi, hit_lo (a half-scale hit in each range, the high range's run also a 1 pC
      overload for OUT's floor), noise_20p and noise_50p (.noise, high range), and train_hi and
      train_lo: one seeded 600 kHz train in each range, the hits of 36 us (at most 30), charges capped at 0.7 of
      full scale (model/hits.py);
  then model/fit.py's parameters for this corner (params.inc, params.json), and the model in the
      channel's place: the same two trains (model_train_hi, _lo), its own lone hits (model_hit_hi,
      _lo: the fit's equations against the compiled model) and a longer train in each range with the
      full spectrum (model_long_hi, _lo: 500 us, about 300 hits, charges capped at full scale).
Prints peak_err_pct (the row: largest peak difference over both trains, as a share of the
transistor's peak, hits paired by time, those whose sum with a neighbour within two peaking times
passes full scale left out), and from the model's longer trains (the worse range): spread_pct, the
rms of amplitude / (gain x charge) - 1 over the hits not piled up (no other hit from 300 ns before
to 250 ns after; charges under full scale), and baseline_shift_mv, OUT's mean over the 20 ns before
each hit with no other in the 300 ns before it, less its rest; by range also the share of hits piled
up, the fit's residuals, the model's own lone-hit agreement with the fit's equations and the noise. Exits 1
when a run fails, a table is missing or garbled, or a measurement can't be made.
"""

import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

# one thread for numpy's linear algebra too: signoff runs benches side by side
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
from netlist import ERROR, NetlistError, channel_deck  # noqa: E402
import compare  # noqa: E402
import fit  # noqa: E402
import hits  # noqa: E402

OSDI = ROOT / "build/groupstrip.osdi"
HARNESS = ROOT / "benches/channel_tb.inc"
FULL_SCALE = {"hi": 100e-15, "lo": 400e-15}
CAP = 0.7                       # the agreement train's charges stop at 0.7 of full scale (the row)
MPV, WIDTH = 0.25, 0.07         # the trains' Moyal spectrum, as shares of full scale
TRAIN_SPAN, TRAIN_MAX = 36e-6, 30   # the agreement trains: hits in 36 us at 600 kHz, at most 30
LONG_SPAN = 500e-6                  # the model's longer trains (about 300 hits)
SEEDS = {"hi": 11, "lo": 12, "long_hi": 21, "long_lo": 22}
T0 = 2e-6                       # trains start after 2 us at rest
RATE = 600e3
NOISE_CDETS = ("20p", "50p")
SAVE = ["v(out)", "v(xdut.pa)", "v(in)", "i(vdd)", "v(vdd)"]
JOBS = 4
# ngspice ignores a model parameter that the compiled model lacks, with only a warning
UNKNOWN = re.compile(r"unrecognized parameter \(\w+\)")


class BenchError(Exception):
    pass


def pulse(t0, q):
    rise, flat, fall = fit.PULSE
    i = q / (flat + (rise + fall) / 2)
    return f"{t0:.6e} 0 {t0 + rise:.6e} {i:.6e} {t0 + rise + flat:.6e} {i:.6e} {t0 + rise + flat + fall:.6e} 0"


def control(tstop, data, vectors):
    # 12 digits: with wrdata's default 6, times 0.1 ns apart near 500 us print equal
    return [".control", "save " + " ".join(vectors), f"tran 0.5n {tstop:.6e} 0 1n", "set wr_singlescale",
            "set wr_vecnames", "set numdgt=12", f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]


def with_cdet(text, cdet):
    text, n = re.subn(r"(?im)^\.param\s+cdet\s*=\s*\S+", f".param cdet={cdet}", text)
    if n != 1:
        raise BenchError(f"{n} .param cdet lines in the deck, not one")
    return text


def transistor_decks(folder, train_files):
    decks = {}
    rng_of = {"hi": 0, "lo": 1}
    hit_hi = f"idet 0 in pwl(0 0 {pulse(fit.HIT_T, fit.HIT_Q['hi'])} {pulse(fit.OVER_T, fit.OVER_Q)})"
    decks["hit_hi"] = channel_deck(0, extra=[hit_hi]) + "\n" + "\n".join(control(fit.OVER_T + 1.2e-6, "hit_hi.txt", SAVE))
    hit_lo = f"idet 0 in pwl(0 0 {pulse(fit.HIT_T, fit.HIT_Q['lo'])})"
    decks["hit_lo"] = channel_deck(1, extra=[hit_lo]) + "\n" + "\n".join(
        control(fit.HIT_T + fit.FIT_SPAN + 0.1e-6, "hit_lo.txt", SAVE))
    for cdet in NOISE_CDETS:
        body = with_cdet(channel_deck(0, extra=["idet 0 in dc 0 ac 1"]), cdet)
        decks[f"noise_{cdet}"] = body + "\n" + "\n".join(
            [".control", "noise v(out) idet dec 20 1k 1g", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12", f"wrdata noise_{cdet}.txt onoise_spectrum", ".endc", ".end"])
    for rng, (inc, tstop) in train_files.items():
        decks[f"train_{rng}"] = channel_deck(rng_of[rng], extra=[f".include {inc}"]) + "\n" + "\n".join(
            control(tstop, f"train_{rng}.txt", ["v(out)"]))
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(f"* model bench, transistors: {name}\n" + text)
    # the trains first: they are the longest runs
    return sorted(decks, key=lambda name: not name.startswith("train_"))


def model_deck(params, rng_value, extra, tail, header=None):
    """The harness with the fitted model in the channel's place (signoff's header unless one is given)."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if header is None else header
    harness = HARNESS.read_text()
    harness, n = re.subn(r"(?im)^\.include\s+\S*channel\.spice\s*$", f".include {params}", harness)
    if n != 1:
        raise BenchError(f"{HARNESS}: no include of the channel to replace")
    parts = [header]
    if not re.search(r"(?im)^\.param\b.*\bcdet\s*=", header):
        parts.append(f".param cdet={os.environ['SIGNOFF_CDET']}")
    parts += [harness, "vdd vdd 0 {vdd}", f"vrng rsrc 0 {'{vdd}' if rng_value else 0}", *extra]
    return "\n".join(parts) + "\n" + "\n".join([".control", f"pre_osdi {OSDI}"] + tail[1:])


def run(folder, name):
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log) or UNKNOWN.search(log)
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {folder / name}.sp ({bad[0] if bad else f'exit {done.returncode}'})")
    return name


def run_all(folder, names):
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for job in [pool.submit(run, folder, n) for n in names]:
            job.result()


def make_trains(folder):
    trains, files = {}, {}
    for rng in ("hi", "lo"):
        for kind, span, cap, seed in (("", TRAIN_SPAN, CAP, SEEDS[rng]), ("long_", LONG_SPAN, 1.0, SEEDS["long_" + rng])):
            fs = FULL_SCALE[rng]
            train = hits.make_train(seed, duration=span, rate=RATE, t0=T0, mpv=MPV * fs, width=WIDTH * fs,
                                    cap=cap * fs, floor=0.1 * fs)
            if not kind and not 10 <= len(train) <= TRAIN_MAX:
                raise BenchError(f"the {rng} range's train holds {len(train)} hits, not 10 to {TRAIN_MAX}")
            key = f"{kind}{rng}"
            trains[key] = train
            hits.write_source(folder / f"hits_{key}.inc", train, name="itrain", node="in")
            hits.write_csv(folder / f"hits_{key}.csv", train)
            files[key] = (f"hits_{key}.inc", float(train[-1][0]) + compare.WINDOW + 0.2e-6)
    return trains, files


def table(folder, name, vectors):
    try:
        return fit.read_table(folder / f"{name}.txt", vectors)
    except fit.FitError as error:
        raise BenchError(str(error)) from None


def main():
    missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CDET") if n not in os.environ]
    if missing:
        print(f"model: {' '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing: run `make model`")
        for old in folder.glob("*.txt"):
            old.unlink()
        trains, files = make_trains(folder)
        names = transistor_decks(folder, {r: files[r] for r in ("hi", "lo")})
        run_all(folder, names)

        fit_cdet = fit.parse_value(os.environ["SIGNOFF_CDET"])
        hit_tables = {r: table(folder, f"hit_{r}", SAVE) for r in ("hi", "lo")}
        noise_tables = {fit.parse_value(c): table(folder, f"noise_{c}", ["onoise_spectrum"]) for c in NOISE_CDETS}
        params, report = fit.fit(hit_tables, noise_tables, fit_cdet)
        sources = [f"{n}.sp" for n in ("hit_hi", "hit_lo", *[f"noise_{c}" for c in NOISE_CDETS])]
        (folder / "params.inc").write_text(fit.model_card(params, corner, sources))
        (folder / "params.json").write_text(json.dumps({"params": params, "report": report}, indent=1))

        models = {}
        for r, rv in (("hi", 0), ("lo", 1)):
            q = fit.HIT_Q[r]
            models[f"model_hit_{r}"] = model_deck("params.inc", rv, [f"idet 0 in pwl(0 0 {pulse(fit.HIT_T, q)})"],
                                                  control(fit.HIT_T + fit.FIT_SPAN + 0.1e-6, f"model_hit_{r}.txt", ["v(out)"]))
            for kind in ("", "long_"):
                inc, tstop = files[f"{kind}{r}"]
                models[f"model_{kind}train_{r}"] = model_deck("params.inc", rv, [f".include {inc}"],
                                                              control(tstop, f"model_{kind}train_{r}.txt", ["v(out)"]))
        for name, text in models.items():
            (folder / f"{name}.sp").write_text(f"* model bench, the fitted model: {name}\n" + text)
        run_all(folder, list(models))

        figures = {}
        worst = (-1.0, None)
        for r in ("hi", "lo"):
            fs = FULL_SCALE[r]
            train = trains[r]
            t_hits = np.array([h[0] for h in train])
            q_hits = np.array([h[1] for h in train])
            keep = compare.kept(t_hits, q_hits, fs)
            amps = {}
            for who, name in (("tr", f"train_{r}"), ("model", f"model_train_{r}")):
                tab = table(folder, name, ["v(out)"])
                rest = fit.rest(tab, "v(out)", T0)
                amps[who] = compare.amplitudes(tab["scale"], tab["v(out)"], t_hits, rest)
            err, at = compare.peak_error(amps["model"], amps["tr"], keep)
            figures[f"peak_err_{r}_pct"] = err
            figures[f"hits_compared_{r}"] = len(keep)
            print(f"{r} range: hit {at} ({q_hits[at] * 1e15:.1f} fC at {t_hits[at] * 1e6:.3f} us): "
                  f"model {amps['model'][at] * 1e3:.2f} mV, transistors {amps['tr'][at] * 1e3:.2f} mV")
            if err > worst[0]:
                worst = (err, r)
            # the model's own lone hit against the fit's equations, and its gain
            tab = table(folder, f"model_hit_{r}", ["v(out)"])
            rest = fit.rest(tab, "v(out)", fit.HIT_T)
            a_model = compare.amplitudes(tab["scale"], tab["v(out)"], [fit.HIT_T], rest)[0]
            t_grid = np.arange(fit.HIT_T - 20e-9, fit.HIT_T + fit.FIT_SPAN, fit.DT)
            a_eq = -fit.response(params, r, fit_cdet, t_grid, fit.HIT_T, fit.HIT_Q[r], "sh").min()
            figures[f"model_vs_equations_{r}_pct"] = 100 * (a_model - a_eq) / a_eq
            gain = a_model / fit.HIT_Q[r]
            # the longer train: spread and baseline shift
            long_train = trains[f"long_{r}"]
            t_long = np.array([h[0] for h in long_train])
            q_long = np.array([h[1] for h in long_train])
            tab = table(folder, f"model_long_train_{r}", ["v(out)"])
            rest = fit.rest(tab, "v(out)", T0)
            a_long = compare.amplitudes(tab["scale"], tab["v(out)"], t_long, rest)
            pile = compare.piled(t_long)
            clean = ~pile & (q_long < fs)
            figures[f"pileup_share_{r}_pct"] = 100 * pile.mean()
            figures[f"spread_{r}_pct"] = compare.spread(a_long[clean], q_long[clean], gain)
            first = np.diff(t_long, prepend=-np.inf) >= compare.PILE_BEFORE
            figures[f"baseline_shift_{r}_mv"] = 1e3 * compare.baseline_shift(tab["scale"], tab["v(out)"], t_long[first],
                                                                              rest)
            figures[f"fit_out_rms_{r}_pct"] = 100 * report[f"out_rms_{r}"]
            figures[f"fit_pa_rms_{r}_pct"] = 100 * report[f"pa_rms_{r}"]
        for key, (tr, mo) in ((k, v) for k, v in report.items() if k.startswith("noise_uv_")):
            figures[f"{key}_transistors"] = tr
            figures[f"{key}_model"] = mo
        figures["peak_err_pct"] = worst[0]
        figures["spread_pct"] = max(figures["spread_hi_pct"], figures["spread_lo_pct"])
        figures["baseline_shift_mv"] = max(figures["baseline_shift_hi_mv"], figures["baseline_shift_lo_mv"], key=abs)
    except (BenchError, NetlistError, fit.FitError, compare.CompareError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
