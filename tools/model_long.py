#!/usr/bin/env python3
"""The channel model's long runs, outside CI (make model-long): rate behaviour and full linearity.

    python3 tools/model_long.py [--corners tt slow_cold fast_hot] [--out build/model-long] [--jobs 2] [--reuse]

For each corner: `signoff sim signoff/groupstrip.toml model --corner C --at cdet=20p` (the model
bench on the extracted core: the model's parameters fitted at that corner, its agreement figure),
then, with those parameters, the model alone (one thread a run) on:
  - a 1 ms seeded 600 kHz train in each range at 20 and 50 pF, with the Moyal spectrum of the model
    bench (most probable 0.25 of full scale, width 0.07) and charges up to twice full scale: the
    share of hits piled up (another hit from 300 ns before to 250 ns after), the share over full
    scale, the amplitude spread (rms of amplitude / (gain x charge) - 1 over the hits not piled up,
    under full scale), and the baseline shift (OUT's mean over the 20 ns before each hit with no
    other hit in the 300 ns before it, less its rest);
  - a charge sweep in each range at 20 pF, 24 points from 1/16 to 2.5 of full scale, hits 2 us
    apart: the gain (least-squares line through the origin-free points up to full scale), the INL
    up to full scale (largest distance from that line, in % of the line at full scale), and the
    charge at which the amplitude falls 1 % under the line (where the model clips).
Writes OUT_DIR/model_long.md (tables with the commands that made them), OUT_DIR/long.json, and for
the datasheet's plot the first 30 us of the tt, high-range, 20 pF train (train_out.csv, train_hits.csv).
Exits 1 when a run fails or a figure can't be made.
"""

import argparse
import concurrent.futures
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import model as bench  # noqa: E402  (benches/model.py: its decks and constants)
import numpy as np  # noqa: E402

import compare  # noqa: E402
import fit  # noqa: E402
import hits  # noqa: E402

LONG_SPAN = 1e-3
SEEDS = {"hi": 31, "lo": 32}
SWEEP = np.linspace(1 / 16, 2.5, 24)
SWEEP_GAP = 2e-6


class LongError(Exception):
    pass


def signoff_fit(corner, out, reuse=False):
    folder = out / f"fit-{corner}"
    runs = list(folder.glob("spec/model/*/params.inc"))
    if reuse and len(runs) == 1:
        log = (out / f"fit-{corner}.log").read_text()
        line = next((l for l in log.splitlines() if l.startswith("row model_agreement")), "no row line")
        return runs[0].parent, f"signoff sim signoff/groupstrip.toml model --corner {corner} --at cdet=20p --out {folder}", line
    cmd = ["signoff", "sim", "signoff/groupstrip.toml", "model", "--corner", corner, "--at", "cdet=20p",
           "--out", str(folder)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (out / f"fit-{corner}.log").write_text(done.stdout + done.stderr)
    runs = list(folder.glob("spec/model/*/params.inc"))
    if len(runs) != 1:
        raise LongError(f"{' '.join(cmd)}: no params.inc (exit {done.returncode}; see {out}/fit-{corner}.log)")
    line = next((l for l in done.stdout.splitlines() if l.startswith("row model_agreement")), "no row line")
    return runs[0].parent, " ".join(cmd), line


def deck(run_dir, folder, name, rng, cdet, extra, tstop, vectors=("v(out)",)):
    header = (run_dir / "header.spice").read_text()
    text = bench.model_deck(str(run_dir / "params.inc"), 1 if rng == "lo" else 0, extra,
                            bench.control(tstop, f"{name}.txt", list(vectors)), header=header)
    text = bench.with_cdet(text, cdet)
    (folder / f"{name}.sp").write_text(f"* model long run: {name}\n" + text)
    return name


def one_corner(corner, out, reuse=False):
    run_dir, command, row = signoff_fit(corner, out, reuse)
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's device models (PSP through OSDI) and one thread: signoff's .spiceinit of that run
    init = out / f"fit-{corner}" / "spice" / ".spiceinit"
    if not init.is_file():
        raise LongError(f"{init}: no .spiceinit from the signoff run")
    (folder / ".spiceinit").write_text(init.read_text())
    names, trains = [], {}
    for rng in ("hi", "lo"):
        fs = bench.FULL_SCALE[rng]
        train = hits.make_train(SEEDS[rng], duration=LONG_SPAN, rate=bench.RATE, t0=bench.T0, mpv=bench.MPV * fs,
                                width=bench.WIDTH * fs, cap=2 * fs, floor=0.1 * fs)
        trains[rng] = train
        hits.write_source(folder / f"hits_{rng}.inc", train, name="itrain", node="in")
        hits.write_csv(folder / f"hits_{rng}.csv", train)
        for cdet in ("20p", "50p"):
            names.append(deck(run_dir, folder, f"long_{rng}_{cdet}", rng, cdet, [f".include hits_{rng}.inc"],
                              float(train[-1][0]) + compare.WINDOW + 0.2e-6))
        sweep = [(bench.T0 + k * SWEEP_GAP, x * fs) for k, x in enumerate(SWEEP)]
        hits.write_source(folder / f"sweep_{rng}.inc", np.array(sweep), name="isweep", node="in")
        names.append(deck(run_dir, folder, f"sweep_{rng}", rng, "20p", [f".include sweep_{rng}.inc"],
                          sweep[-1][0] + SWEEP_GAP))
    for name in names:
        bench.run(folder, name)
    result = {"corner": corner, "fit_command": command, "agreement": row, "long": {}, "sweep": {}}
    gains = {}
    for rng in ("hi", "lo"):
        fs = bench.FULL_SCALE[rng]
        tab = fit.read_table(folder / f"sweep_{rng}.txt", ["v(out)"])
        rest = fit.rest(tab, "v(out)", bench.T0)
        q = SWEEP * fs
        t_hits = bench.T0 + np.arange(len(SWEEP)) * SWEEP_GAP
        amp = compare.amplitudes(tab["scale"], tab["v(out)"], t_hits, rest)
        lin = q <= fs * (1 + 1e-9)
        slope, icpt = np.polyfit(q[lin], amp[lin], 1)
        line = slope * q + icpt
        inl = 100 * np.max(np.abs(amp[lin] - line[lin])) / (slope * fs + icpt)
        low = np.flatnonzero((SWEEP > 0.5) & (amp < 0.99 * line))     # past half scale, 1 % under the line
        clip = float(q[low[0]]) if len(low) else None
        gains[rng] = slope
        result["sweep"][rng] = {"gain_mv_fc": slope * 1e-12, "inl_pct": inl,
                                "clip_fc": None if clip is None else clip * 1e15,
                                "points": [[float(a), float(b)] for a, b in zip(q * 1e15, amp * 1e3)]}
        for cdet in ("20p", "50p"):
            tab = fit.read_table(folder / f"long_{rng}_{cdet}.txt", ["v(out)"])
            rest = fit.rest(tab, "v(out)", bench.T0)
            t_hits, q_hits = trains[rng][:, 0], trains[rng][:, 1]
            amp = compare.amplitudes(tab["scale"], tab["v(out)"], t_hits, rest)
            pile = compare.piled(t_hits)
            clean = ~pile & (q_hits < fs)
            first = np.diff(t_hits, prepend=-np.inf) >= compare.PILE_BEFORE
            # the gain at this strip: the clean hits' least-squares slope through the origin
            gain = float(np.sum(amp[clean] * q_hits[clean]) / np.sum(q_hits[clean] ** 2))
            result["long"][f"{rng}_{cdet}"] = {
                "hits": len(t_hits), "span_ms": LONG_SPAN * 1e3,
                "rate_khz": len(t_hits) / (t_hits[-1] - bench.T0) * 1e-3,
                "piled_pct": 100 * pile.mean(), "over_fs_pct": 100 * np.mean(q_hits >= fs),
                "spread_pct": compare.spread(amp[clean], q_hits[clean], gain),
                "baseline_shift_mv": 1e3 * compare.baseline_shift(tab["scale"], tab["v(out)"], t_hits[first], rest),
                "gain_mv_fc": gain * 1e-12}
            if corner == "tt" and rng == "hi" and cdet == "20p":
                keep = tab["scale"] <= bench.T0 + 30e-6
                step = max(1, int(keep.sum() // 6000))
                t_plot, v_plot = tab["scale"][keep][::step], tab["v(out)"][keep][::step]
                (out / "train_out.csv").write_text("time_s,out_v\n" + "".join(
                    f"{a:.9e},{b:.6f}\n" for a, b in zip(t_plot, v_plot)))
                part = trains[rng][trains[rng][:, 0] <= bench.T0 + 30e-6]
                hits.write_csv(out / "train_hits.csv", part)
    return result


def table(results):
    lines = ["# The channel model's long runs (generated by tools/model_long.py; make model-long)", "",
             "Parameters fitted at each corner by the model bench on the extracted core",
             "(`signoff sim signoff/groupstrip.toml model --corner C --at cdet=20p`); then the model alone.", ""]
    for r in results:
        lines += [f"- {r['corner']}: `{r['fit_command']}`: {r['agreement']}"]
    lines += ["", "## 600 kHz trains, 1 ms, Moyal spectrum (most probable 0.25 FS, width 0.07 FS, up to 2 FS)", "",
              "| corner | range | strip | hits | rate (kHz) | piled up (%) | over FS (%) | spread (%) | baseline shift (mV) | gain (mV/fC) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        for key, v in r["long"].items():
            rng, cdet = key.split("_")
            lines.append(f"| {r['corner']} | {'high' if rng == 'hi' else 'low'} | {cdet}F | {v['hits']} | {v['rate_khz']:.0f} | "
                         f"{v['piled_pct']:.1f} | {v['over_fs_pct']:.2f} | {v['spread_pct']:.2f} | "
                         f"{v['baseline_shift_mv']:+.2f} | {v['gain_mv_fc']:.3f} |")
    lines += ["", "## Charge sweep on the model, 20 pF (1/16 to 2.5 of full scale, 24 hits 2 us apart)", "",
              "| corner | range | gain (mV/fC) | INL to full scale (%) | 1 % under the line from (fC) |", "|---|---|---|---|---|"]
    for r in results:
        for rng, v in r["sweep"].items():
            clip = "not within 2.5 FS" if v["clip_fc"] is None else f"{v['clip_fc']:.0f}"
            lines.append(f"| {r['corner']} | {'high' if rng == 'hi' else 'low'} | {v['gain_mv_fc']:.3f} | {v['inl_pct']:.3f} | {clip} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    ap.add_argument("--out", default="build/model-long")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--reuse", action="store_true", help="take the fits of an earlier run in OUT where there are")
    a = ap.parse_args(argv)
    out = (ROOT / a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
            results = [job.result() for job in [pool.submit(one_corner, c, out, a.reuse) for c in a.corners]]
    except (LongError, bench.BenchError, fit.FitError, compare.CompareError, OSError, ValueError) as error:
        print(f"model-long: {error}", file=sys.stderr)
        return 1
    (out / "long.json").write_text(json.dumps(results, indent=1))
    (out / "model_long.md").write_text(table(results))
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
