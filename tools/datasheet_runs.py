#!/usr/bin/env python3
"""The datasheet's runs: the channel's func, hi, lo and noise benches at the three corners.

    python3 tools/datasheet_runs.py [--out build/datasheet] [--jobs 2]      (make datasheet-runs)

Each run is `signoff sim signoff/groupstrip.toml BENCH --corner C --at cdet=X --out DIR -j 1`, on
the extracted drawn core (csa_core from `make netlist gds extract`; bias, opamp and outbuf as
schematics), one thread, at most two runs at a time:
  func        at 20 pF: OUT against time (benches/func.sp writes out_wave.txt)
  hi, lo      at 20 pF: the 8 points (charge, amplitude) of each sweep (benches/sweep.inc writes
              sweep_points.txt); the gain and INL refitted here must match those the bench printed
  noise       at 20, 35 and 50 pF: ENC (enc_e), and per corner the least-squares line ENC = a + b C
The corners and the ENC limit are read from the locked limits (signoff/groupstrip.limits.toml).

Into OUT (default build/datasheet): runs/NAME/ (signoff's folders), data/NAME.txt (the waveforms and
points, copied from the run folders), runs.json (each run's command, corner, cdet, netlist, status,
figures and data file; the ENC fits), enc.md (the ENC table with the command that made it), and a
summary table on stdout. Exit 1 when any run fails, a figure or file is missing or garbled, or a run
was not on the extracted core.
"""

import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/groupstrip.toml"
LIMITS = ROOT / "signoff/groupstrip.limits.toml"
# signoff writes this line at the top of csa_core's netlist in a run when it used the project's
# extraction (the [[cell]] key `extracted`), and a schematic's name otherwise
EXTRACTED_MARK = "* csa_core, extracted by the project"
NETLIST = "extracted core (csa_core: Magic, C only, fingers joined); bias, opamp, outbuf schematic"
NOISE_CDETS = ["20p", "35p", "50p"]
SWEEP_CDET = "20p"
# what a run must print, and how many times (func prints peak_mv for the high, then the low range)
FIGURES = {"func": {"peak_mv": 2},
           "hi": {"gain_mv_fc": 1, "inl_pct": 1, "peaking_ns": 1, "amp_half_mv": 1, "amp_fs_mv": 1},
           "lo": {"gain_mv_fc": 1, "inl_pct": 1, "peaking_ns": 1, "amp_half_mv": 1, "amp_fs_mv": 1},
           "noise": {"enc_e": 1, "noise_gain_mv_fc": 1, "out_noise_uv": 1}}
# the file that each bench writes into its run folder for the plots
DATA = {"func": "out_wave.txt", "hi": "sweep_points.txt", "lo": "sweep_points.txt"}
# an ngspice error, a failed meas, a stopped transient (as tools/run-deck and tests/test_measures.py read a log)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|\bfailed!",
                   re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
TIMEOUT_S = 1800          # a run that takes longer has stalled (the longest takes about 2 minutes)


class DataError(ValueError):
    """A missing, garbled or inconsistent input."""


# --- reading ------------------------------------------------------------------------------------

def parse_figures(log):
    """Each `name = number` line of an ngspice log (print's form), as name -> [values in order].
    A value that is no number (nan, inf, a word) is an error, never skipped."""
    figures = {}
    for name, value in FIGURE.findall(log):
        if not NUMBER.match(value):
            raise DataError(f"figure {name}: '{value}' is no number")
        figures.setdefault(name, []).append(float(value))
    return figures


def check_figures(figures, bench):
    """The figures that the bench must print, each the right number of times; returns them."""
    wanted = FIGURES[bench]
    for name, count in wanted.items():
        got = figures.get(name, [])
        if len(got) != count:
            raise DataError(f"{bench}: {name} printed {len(got)} times, {count} expected")
    return {name: figures[name] if count > 1 else figures[name][0] for name, count in wanted.items()}


def read_table(path, header, least_rows):
    """A whitespace table whose first line is `header` (a list of words), every row numbers."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise DataError(f"{path}: header {lines[0] if lines else 'missing'}, {header} expected")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header) or not all(NUMBER.match(word) for word in words):
            raise DataError(f"{path}: line {number} garbled: {' '.join(words)}")
        rows.append([float(word) for word in words])
    if len(rows) < least_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {least_rows} expected")
    return np.array(rows).T


def read_wave(path):
    """OUT against time from benches/func.sp's out_wave.txt (wrdata, one scale): time in s rising, OUT in V."""
    t, v = read_table(path, ["time", "v(out)"], 100)
    if np.any(np.diff(t) <= 0):
        raise DataError(f"{path}: time does not rise")
    return t, v


def read_points(path):
    """The 8 (charge in fC, amplitude in mV) points that benches/sweep.inc writes to sweep_points.txt."""
    q, amp = read_table(path, ["charge_fc", "amp_mv"], 8)
    if len(q) != 8 or np.any(np.diff(q) <= 0) or q[0] <= 0:
        raise DataError(f"{path}: {len(q)} points, charges {list(q)}: 8 rising charges expected")
    return q, amp


def read_csv(path, header, least_rows):
    """A comma-separated table with this header line (train plot inputs)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.strip() for word in lines[0].split(",")] != header:
        raise DataError(f"{path}: header {lines[0] if lines else 'missing'}, {','.join(header)} expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(header) or not all(NUMBER.match(word) for word in words):
            raise DataError(f"{path}: line {number} garbled: {line}")
        rows.append([float(word) for word in words])
    if len(rows) < least_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {least_rows} expected")
    return np.array(rows).T


# --- fits ---------------------------------------------------------------------------------------

def fit_line(x, y):
    """Least-squares a, b of y = a + b x; at least two distinct x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2 or np.ptp(x) == 0:
        raise DataError(f"a line needs two distinct x: x {list(x)}, y {list(y)}")
    xm, ym = x.mean(), y.mean()
    b = np.sum((x - xm) * (y - ym)) / np.sum((x - xm) ** 2)
    return float(ym - b * xm), float(b)


def sweep_fit(q, amp):
    """As benches/sweep.inc: gain (slope of the least-squares line, mV/fC), its intercept (mV), and
    INL (%): the largest distance of a point from the line as a share of the line at full scale
    (the largest charge). Also each point's distance in % of that, for the plot."""
    a, b = fit_line(q, amp)
    full = a + b * np.max(q)
    dev = 100 * (np.asarray(amp) - (a + b * np.asarray(q))) / full
    return b, a, float(np.max(np.abs(dev))), dev


def worst(values, larger=True):
    """(key, value) of the largest value (larger=True) or the smallest; ties keep the first key."""
    if not values:
        raise DataError("no values to pick a worst from")
    pick = max if larger else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def cdet_pf(cdet):
    """'35p' -> 35.0"""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)p", cdet)
    if not match:
        raise DataError(f"cdet '{cdet}': NNp expected")
    return float(match[1])


# --- the runs -----------------------------------------------------------------------------------

def limits():
    locked = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in locked["corner"]]
    enc = next(spec for spec in locked["spec"] if spec["name"] == "enc_high")
    return corners, enc["max"], enc["at"]["cdet"]


def plan(corners):
    runs = []
    for corner in corners:
        for bench in ("func", "hi", "lo"):
            runs.append((bench, corner, SWEEP_CDET))
        for cdet in NOISE_CDETS:
            runs.append(("noise", corner, cdet))
    return runs


def command(bench, corner, cdet, folder):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"cdet={cdet}", "--out", str(folder),
            "-j", "1"]


def signoff_verdict(text, rc, bench, corner, cdet, log, conditions=None):
    """signoff sim exits 1 on a failed run or on a binding row that misses its limit (a stretch row's
    miss leaves it at 0); a miss alone is no failed run: its figures stand and the miss is listed.
    Anything else fails."""
    if rc == 0:
        return
    head = f"{bench} {corner} cdet={cdet}: "
    summary = [line for line in text.splitlines() if line.startswith(head)]
    missed = missed_rows([line for line in text.splitlines() if line.startswith("row ")], cdet, conditions)
    if rc != 1 or len(summary) != 1 or not missed or re.search(r"runs failed|=none|no line|; see ", summary[0]):
        raise DataError(f"signoff sim exit {rc}, see {log}")


def row_cdets():
    """Each binding row's cdet conditions (locked limits and the project's own rows), as name -> [cdet, ...];
    a stretch row maps to None (it gates nothing, so its miss is not listed)."""
    found = {}
    for path in (LIMITS, ROOT / CONFIG):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            cdet = spec.get("at", {}).get("cdet", [])
            found[spec["name"]] = None if spec.get("stretch") else cdet if isinstance(cdet, list) else [cdet]
    return found


def missed_rows(rows, cdet, conditions=None):
    """The binding rows that signoff printed as missed, each saying whether this cdet is among the row's own."""
    conditions = row_cdets() if conditions is None else conditions
    missed = []
    for line in rows:
        match = re.match(r"row (\w+), missed", line)
        if match and conditions.get(match[1], []) is not None:
            own = conditions.get(match[1], [])
            where = "at the row's own cdet" if not own or cdet in own else \
                f"outside the row's conditions (cdet {', '.join(own)})"
            missed.append(f"{line} [{where}]")
    return missed


def run_one(bench, corner, cdet, out):
    """One signoff sim run; returns its record (status 'ok' or 'failed: why')."""
    name = f"{bench}-{corner}-{cdet}"
    folder = out / "runs" / name
    argv = command(bench, corner, cdet, folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
    record = {"name": name, "bench": bench, "corner": corner, "cdet": cdet, "netlist": NETLIST,
              "command": shlex.join(argv), "status": "ok"}
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
        text, rc = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired as stop:
        text, rc = f"{stop.stdout or ''}{stop.stderr or ''}\ntimed out after {TIMEOUT_S} s", None
    (out / "runs").mkdir(parents=True, exist_ok=True)
    (out / "runs" / f"{name}.log").write_text(text)
    record["signoff_rc"] = rc
    record["rows"] = [line for line in text.splitlines() if line.startswith("row ")]
    record["rows_missed"] = missed_rows(record["rows"], cdet)
    try:
        signoff_verdict(text, rc, bench, corner, cdet, out / "runs" / f"{name}.log")
        logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
        if len(logs) != 1:
            raise DataError(f"{len(logs)} run logs under {folder}/spec/{bench}, one expected")
        where = logs[0].parent
        record["folder"] = str(where.relative_to(out))
        cells = where / "cells.spice"
        if not cells.is_file() or EXTRACTED_MARK not in cells.read_text():
            raise DataError(f"{cells}: csa_core is not the extraction")
        log = logs[0].read_text()
        if ERROR.search(log):
            raise DataError(f"{logs[0]}: {ERROR.search(log)[0].strip()}")
        record["figures"] = check_figures(parse_figures(log), bench)
        if bench in DATA:
            source = where / DATA[bench]
            target = out / "data" / f"{name}.txt"
            if bench == "func":
                read_wave(source)
            else:
                q, amp = read_points(source)
                gain, _, inl, _ = sweep_fit(q, amp)
                printed = record["figures"]
                # the file's points are written with 6 digits; the bench's own figures from full precision
                if abs(gain - printed["gain_mv_fc"]) > 1e-4 * abs(printed["gain_mv_fc"]) \
                        or abs(inl - printed["inl_pct"]) > 2e-3:
                    raise DataError(f"{source}: gain {gain:.5f} mV/fC, INL {inl:.4f} % refitted; the bench "
                                    f"printed {printed['gain_mv_fc']:.5f}, {printed['inl_pct']:.4f}")
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)
            record["data"] = str(target.relative_to(out))
    except DataError as why:
        record["status"] = f"failed: {why}"
    return record


def enc_fits(records):
    """Per corner, {cdet in pF: ENC} and the least-squares a (e), b (e/pF) of ENC = a + b C."""
    fits = {}
    for record in records:
        if record["bench"] == "noise" and record["status"] == "ok":
            fits.setdefault(record["corner"], {"points": {}})["points"][cdet_pf(record["cdet"])] = \
                record["figures"]["enc_e"]
    for corner, fit in fits.items():
        c = sorted(fit["points"])
        fit["a"], fit["b"] = fit_line(c, [fit["points"][x] for x in c])
    return fits


def enc_table(fits, corners, limit, at, out):
    """The ENC table: each corner's points (a missing one says so), its fit where all three points are
    there, and the largest ENC at the limit's cdet over the corners, which is only judged when every
    corner has that point."""
    cs = [cdet_pf(cdet) for cdet in NOISE_CDETS]
    at_pf = cdet_pf(at)
    lines = ["# ENC against strip capacitance (high range, estimated from .noise)",
             "",
             f"Made by `python3 tools/datasheet_runs.py --out {out}` (make datasheet-runs): for each corner and",
             f"cdet, `signoff sim {CONFIG} noise --corner CORNER --at cdet=CDET -j 1`, on the {NETLIST}.",
             "ENC = a + b C is the least-squares line through the three points of each corner.",
             "",
             "| Corner | " + " | ".join(f"ENC at {c:g} pF (e)" for c in cs) + " | a (e) | b (e/pF) | largest residual (e) |",
             "|---|" + "---|" * (len(cs) + 3)]
    at_limit, lacking = {}, []
    for corner in corners:
        points = fits.get(corner, {}).get("points", {})
        cells = [f"{points[c]:.0f}" if c in points else "missing" for c in cs]
        if sorted(points) == cs:
            fit = fits[corner]
            residual = max(abs(points[c] - (fit["a"] + fit["b"] * c)) for c in cs)
            cells += [f"{fit['a']:.0f}", f"{fit['b']:.1f}", f"{residual:.1f}"]
        else:
            cells += ["-", "-", "-"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        if at_pf in points:
            at_limit[corner] = points[at_pf]
        else:
            lacking.append(corner)
    lines.append("")
    if lacking:
        lines.append(f"ENC at {at_pf:g} pF not judged: no run at {', '.join(lacking)}.")
    else:
        corner, value = worst(at_limit, larger=True)
        verdict = "met" if value <= limit else "NOT met"
        lines.append(f"Largest ENC at {at_pf:g} pF: {value:.0f} e at {corner}, against the specification's limit "
                     f"of {limit:g} e: {verdict}.")
    return "\n".join(lines) + "\n"


def summary(records):
    lines = [f"{'run':<24} {'status':<8} figures"]
    for record in records:
        figures = record.get("figures", {})
        shown = ", ".join(f"{k}={'/'.join(f'{x:.4g}' for x in v) if isinstance(v, list) else f'{v:.4g}'}"
                          for k, v in figures.items())
        status = "ok" if record["status"] == "ok" else "FAILED"
        missed = " [a row missed, listed below]" if record.get("rows_missed") else ""
        lines.append(f"{record['name']:<24} {status:<8} {shown or record['status']}{missed}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--only", help="benches, with commas (func,hi,lo,noise), while working")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    corners, limit, at = limits()
    runs = plan(corners)
    if args.only:
        runs = [run for run in runs if run[0] in args.only.split(",")]
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("runs.json", "enc.md"):
        (out / stale).unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(lambda run: run_one(*run, out), runs))
    fits = enc_fits(records)
    report = {"generated_by": "tools/datasheet_runs.py (make datasheet-runs)", "corners": corners,
              "enc_limit_e": limit, "enc_limit_cdet": at, "runs": records,
              "enc_fit": {corner: {"a_e": fit["a"], "b_e_per_pf": fit["b"],
                                   "points": {f"{c:g}p": v for c, v in sorted(fit["points"].items())}}
                          for corner, fit in fits.items()}}
    (out / "runs.json").write_text(json.dumps(report, indent=1) + "\n")
    if not args.only or "noise" in args.only.split(","):
        (out / "enc.md").write_text(enc_table(fits, corners, limit, at, args.out))
        print((out / "enc.md").read_text())
    print(summary(records))
    for record in records:
        for line in record.get("rows_missed", []):
            print(f"{record['name']}: {line}")
    failed = [record for record in records if record["status"] != "ok"]
    for record in failed:
        print(f"datasheet-runs: {record['name']} {record['status']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
