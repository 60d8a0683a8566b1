#!/usr/bin/env python3
"""doc/plots.py generates the datasheet's PNGs in doc/img/ (matplotlib, Agg, 600 x 400 px, under 60 kB).

    python3 doc/plots.py all [--data build/datasheet] [--img doc/img]          (make plots)
    python3 doc/plots.py pulses|gain-inl|enc [--data ...] [--img ...]
    python3 doc/plots.py train OUT_CSV HITS_CSV --run "WHAT MADE IT" [--img doc/img] [--from US --to US]

From the runs of tools/datasheet_runs.py (build/datasheet/runs.json and the data files it names):
  pulse_shapes.png  OUT minus its baseline against time from the hit: the func bench's 50 fC hit in
                    the high range (at 2 us) and 200 fC hit in the low range (at 8 us), 20 pF
  gain_inl.png      the hi and lo sweeps' amplitude against charge, and each point's distance from
                    the least-squares line in % of the line at full scale (INL), 20 pF
  enc.png           ENC against strip capacitance (noise bench at 20, 35, 50 pF) with each corner's
                    least-squares line, and the specification's limit at its capacitance
each at the three corners, each naming its runs (bench, corner, extracted core) in a caption line.
train.png: OUT of the channel's model driven by a hit train, from a CSV `time_s,out_v` and a hits CSV
`index,t_s,q_c` that another run writes; --run names that run in the caption.
Each PNG's metadata says that doc/plots.py generated it. A missing, garbled or failed input stops the
plot with a message and exit 1; no plot is drawn from part of its data.
"""

import argparse
import io
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_runs as dr  # noqa: E402
from datasheet_runs import DataError  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

SIZE_IN, DPI = (6.0, 4.0), 100           # 600 x 400 px
MAX_BYTES = 60_000
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
# func.sp's two half-scale hits: (range, charge in fC, hit time, baseline window as the bench takes it)
FUNC_HITS = [("high range", 50, 2e-6, (1.7e-6, 1.99e-6)), ("low range", 200, 8e-6, (7.7e-6, 7.99e-6))]
PULSE_WINDOW = (-0.1e-6, 0.8e-6)        # from the hit: the pulse and its return (the next hit comes 2 us later)
# the runs' netlist, in the captions
NETLIST_SHORT = "extracted core (csa_core); bias, opamp, outbuf schematic"


# --- inputs -------------------------------------------------------------------------------------

def load_runs(folder):
    """runs.json of tools/datasheet_runs.py, as {(bench, corner, cdet): record}, with its corners and ENC limit."""
    path = Path(folder) / "runs.json"
    if not path.is_file():
        raise DataError(f"{path}: no such file (make datasheet-runs)")
    try:
        report = json.loads(path.read_text())
        records = {(r["bench"], r["corner"], r["cdet"]): r for r in report["runs"]}
        corners = list(report["corners"])
        limit = (float(report["enc_limit_e"]), report["enc_limit_cdet"])
    except (ValueError, KeyError, TypeError) as why:
        raise DataError(f"{path}: garbled ({why.__class__.__name__}: {why})") from None
    return records, corners, limit


def need(records, bench, corner, cdet):
    """The record of a run that succeeded; a missing or failed run stops the plot."""
    record = records.get((bench, corner, cdet))
    if record is None:
        raise DataError(f"no {bench} run at {corner}, cdet={cdet} in runs.json")
    if record.get("status") != "ok":
        raise DataError(f"{bench} at {corner}, cdet={cdet}: {record.get('status')}")
    if record.get("netlist") != dr.NETLIST:       # the captions name this netlist
        raise DataError(f"{bench} at {corner}, cdet={cdet}: netlist '{record.get('netlist')}', '{dr.NETLIST}' expected")
    return record


def baseline(t, v, start, stop):
    """Time average of v over [start, stop], as ngspice's meas avg (trapezoids, ends interpolated)."""
    if not (t[0] <= start < stop <= t[-1]):
        raise DataError(f"baseline window {start:g}..{stop:g} s outside the wave {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    ts = np.concatenate([[start], t[inside], [stop]])
    vs = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((vs[1:] + vs[:-1]) / 2 * np.diff(ts)) / (stop - start))


def pulse(t, v, t_hit, base_window, window=PULSE_WINDOW):
    """OUT minus its baseline against time from the hit, in the window around the hit."""
    base = baseline(t, v, *base_window)
    if not (t[0] <= t_hit + window[0] and t_hit + window[1] <= t[-1]):
        raise DataError(f"the wave {t[0]:g}..{t[-1]:g} s does not hold {t_hit + window[0]:g}..{t_hit + window[1]:g} s")
    keep = (t >= t_hit + window[0]) & (t <= t_hit + window[1])
    return t[keep] - t_hit, v[keep] - base


# --- drawing ------------------------------------------------------------------------------------

def figure(rows=1, cols=1, **kw):
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6, "lines.linewidth": 1.0})
    return plt.subplots(rows, cols, figsize=SIZE_IN, dpi=DPI, **kw)


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=5.5, ha="left", va="bottom", wrap=True)


def save(fig, path, title):
    """The PNG with its metadata (first key: what generated it); over 60 kB or not 600 x 400 px fails."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawn = io.BytesIO()
    fig.savefig(drawn, format="png", dpi=DPI)
    plt.close(fig)
    # 256 colours: the plots' few colours and their anti-aliasing, at a third of the size
    image = Image.open(drawn).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    info = PngInfo()
    info.add_text("Software", "Generated by doc/plots.py (matplotlib, Agg)")
    info.add_text("Title", title)
    image.save(path, format="png", optimize=True, pnginfo=info)
    size = path.stat().st_size
    width, height = png_size(path)
    if size > MAX_BYTES or (width, height) != (600, 400):
        path.unlink()
        raise DataError(f"{path}: {size} bytes, {width} x {height} px; at most {MAX_BYTES} bytes at 600 x 400 px")
    print(f"plots: {path} ({size} bytes)")


def png_size(path):
    head = Path(path).read_bytes()[:24]
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise DataError(f"{path}: not a PNG")
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def plot_pulses(data, img):
    records, corners, _ = load_runs(data)
    shapes = []
    for corner in corners:
        record = need(records, "func", corner, "20p")
        t, v = dr.read_wave(Path(data) / record["data"])
        for name, charge, t_hit, window in FUNC_HITS:
            shapes.append((corner, name, charge, *pulse(t, v, t_hit, window)))
    fig, ax = figure()
    for corner, name, charge, ts, vs in shapes:
        style = "-" if name == "high range" else "--"
        ax.plot(ts * 1e9, vs * 1e3, style, color=COLOURS.get(corner), label=f"{corner}, {name}, {charge} fC")
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xlabel("time from the hit (ns)")
    ax.set_ylabel("OUT - baseline (mV)")
    ax.set_title("Pulse shapes: half scale in each range, 20 pF strip, extracted core")
    ax.legend(ncol=2, loc="lower right")
    ax.grid(alpha=0.3)
    fig.subplots_adjust(bottom=0.2)
    caption(fig, "Runs: signoff sim signoff/groupstrip.toml func --corner tt|slow_cold|fast_hot --at cdet=20p "
                 "(make datasheet-runs); " + NETLIST_SHORT
            + ". Baseline: mean of OUT over 1.7-1.99 us (7.7-7.99 us), as the bench takes it.")
    save(fig, Path(img) / "pulse_shapes.png", "OUT pulse shapes, func bench, three corners, 20 pF, extracted core")


def plot_gain_inl(data, img):
    records, corners, _ = load_runs(data)
    sweeps = []
    for bench in ("hi", "lo"):
        for corner in corners:
            record = need(records, bench, corner, "20p")
            q, amp = dr.read_points(Path(data) / record["data"])
            gain, _, inl, dev = dr.sweep_fit(q, amp)
            sweeps.append((bench, corner, q, amp, gain, inl, dev))
    fig, axes = figure(2, 2, sharex="col")
    for bench, corner, q, amp, gain, inl, dev in sweeps:
        col = 0 if bench == "hi" else 1
        colour = COLOURS.get(corner)
        axes[0, col].plot(q, amp, "o-", ms=2.5, color=colour, label=f"{corner}: {gain:.3f} mV/fC")
        axes[1, col].plot(q, dev, "o-", ms=2.5, color=colour, label=f"{corner}: INL {inl:.2f} %")
    for col, (name, full) in enumerate((("high range (hi)", 100), ("low range (lo)", 400))):
        axes[0, col].set_title(f"{name}, to {full} fC")
        axes[0, col].set_ylabel("amplitude (mV)")
        axes[1, col].set_ylabel("distance from the line (% of FS)")
        axes[1, col].set_xlabel("charge (fC)")
        for row in (0, 1):
            axes[row, col].grid(alpha=0.3)
            axes[row, col].legend(loc="upper left" if row == 0 else "best", framealpha=0.6)
    fig.suptitle("Gain and INL, 20 pF strip, extracted core", fontsize=8)
    fig.subplots_adjust(bottom=0.19, hspace=0.15, wspace=0.3, top=0.9)
    caption(fig, "Runs: signoff sim signoff/groupstrip.toml hi|lo --corner tt|slow_cold|fast_hot --at cdet=20p "
                 "(make datasheet-runs); " + NETLIST_SHORT
            + ". Below: each point's distance from the least-squares line, % of the line at full scale.")
    save(fig, Path(img) / "gain_inl.png", "Gain and INL, hi and lo benches, three corners, 20 pF, extracted core")


def plot_enc(data, img):
    records, corners, (limit, at) = load_runs(data)
    series = []
    for corner in corners:
        cs, encs = [], []
        for cdet in dr.NOISE_CDETS:
            record = need(records, "noise", corner, cdet)
            cs.append(dr.cdet_pf(cdet))
            encs.append(float(record["figures"]["enc_e"]))
        series.append((corner, cs, encs, *dr.fit_line(cs, encs)))
    fig, ax = figure()
    span = np.array([15.0, 55.0])
    for corner, cs, encs, a, b in series:
        colour = COLOURS.get(corner)
        ax.plot(cs, encs, "o", color=colour, ms=4)
        ax.plot(span, a + b * span, "-", color=colour, label=f"{corner}: {a:.0f} e + {b:.1f} e/pF x C")
    at_pf = dr.cdet_pf(at)
    ax.plot([at_pf - 3, at_pf + 3], [limit, limit], "k-", lw=2)
    ax.annotate(f"limit {limit:g} e at {at_pf:g} pF", (at_pf, limit), xytext=(at_pf + 4, limit), va="center")
    ax.set_xlabel("strip capacitance (pF)")
    ax.set_ylabel("ENC (e rms)")
    ax.set_title("ENC, high range, estimated from .noise, extracted core")
    ax.legend(loc="lower right")
    ax.grid(alpha=0.3)
    ax.set_xlim(*span)
    fig.subplots_adjust(bottom=0.2)
    caption(fig, "Runs: signoff sim signoff/groupstrip.toml noise --corner tt|slow_cold|fast_hot --at cdet=20p|35p|50p "
                 "(make datasheet-runs); " + NETLIST_SHORT
            + ". Lines: least squares through each corner's three points.")
    save(fig, Path(img) / "enc.png", "ENC against strip capacitance, noise bench, three corners, extracted core")


def read_train(out_csv, hits_csv):
    """The model's OUT (time_s, out_v; time rising) and its hits (index, t_s, q_c; indices 0, 1, ...
    or 1, 2, ... in order, times rising, charges positive)."""
    t, v = dr.read_csv(out_csv, ["time_s", "out_v"], 10)
    if np.any(np.diff(t) <= 0):
        raise DataError(f"{out_csv}: time does not rise")
    index, th, q = dr.read_csv(hits_csv, ["index", "t_s", "q_c"], 1)
    if np.any(index != np.arange(len(index)) + index[0]) or index[0] not in (0, 1):
        raise DataError(f"{hits_csv}: indices are not 0, 1, 2, ... (or from 1) in order")
    if np.any(np.diff(th) <= 0) or np.any(q <= 0):
        raise DataError(f"{hits_csv}: hit times must rise and charges be positive")
    return t, v, th, q


def plot_train(out_csv, hits_csv, run, img, start_us=None, stop_us=None):
    if not run or not run.strip():
        raise DataError("train: --run must name the run that made the CSV files")
    t, v, th, q = read_train(out_csv, hits_csv)
    lo = t[0] if start_us is None else start_us * 1e-6
    hi = t[-1] if stop_us is None else stop_us * 1e-6
    keep, hits = (t >= lo) & (t <= hi), (th >= lo) & (th <= hi)
    if keep.sum() < 10:
        raise DataError(f"train: fewer than 10 samples of OUT between {lo:g} and {hi:g} s")
    fig, ax = figure()
    ax.plot(t[keep] * 1e6, v[keep], color="tab:blue", lw=0.7, label="OUT")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("OUT (V)")
    ax.grid(alpha=0.3)
    twin = ax.twinx()
    twin.vlines(th[hits] * 1e6, 0, q[hits] * 1e15, color="tab:orange", lw=0.7, label="hits")
    twin.set_ylabel("hit charge (fC)")
    twin.set_ylim(0, 4 * max(q[hits].max() * 1e15 if hits.any() else 1, 1))
    rate = (len(th) - 1) / (th[-1] - th[0]) / 1e3 if len(th) > 1 else float("nan")
    ax.set_title(f"Channel model driven by a hit train ({len(th)} hits, mean rate {rate:.0f} kHz)")
    fig.subplots_adjust(bottom=0.2)
    caption(fig, f"Run: {run}. Inputs: {out_csv}, {hits_csv}.")
    save(fig, Path(img) / "train.png", f"Channel model, hit train: {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    for name in ("all", "pulses", "gain-inl", "enc"):
        one = sub.add_parser(name)
        one.add_argument("--data", default="build/datasheet")
        one.add_argument("--img", default="doc/img")
    train = sub.add_parser("train")
    train.add_argument("out_csv")
    train.add_argument("hits_csv")
    train.add_argument("--run", required=True, help="the run that made the CSVs: bench, corner, model or netlist")
    train.add_argument("--img", default="doc/img")
    train.add_argument("--from", dest="start_us", type=float)
    train.add_argument("--to", dest="stop_us", type=float)
    args = parser.parse_args(argv)
    plots = {"pulses": plot_pulses, "gain-inl": plot_gain_inl, "enc": plot_enc}
    try:
        if args.what == "train":
            plot_train(args.out_csv, args.hits_csv, args.run, args.img, args.start_us, args.stop_us)
        else:
            for name, draw in plots.items():
                if args.what in ("all", name):
                    draw(args.data, args.img)
    except DataError as why:
        print(f"plots: {why}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
