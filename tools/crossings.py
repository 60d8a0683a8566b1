#!/usr/bin/env python3
"""Run each block's shortest bench and the channel's short benches at the corners and the crossings,
outside signoff and CI, and gather their figures in one table (`make crossings`).

    tools/crossings.py [--jobs N] [--out build/crossings]

Every run is tools/run-deck at one corner, one thread, in its own folder under OUT. The channel's
benches run on the drawn core's joined extraction (run-deck --extracted), the block benches on the
schematic leaves of build/ (run `make netlist extract` first). The table OUT/crossings.md lists,
per bench and figure, the value at each corner, and names each run that failed with its reason: a
failed run is recorded, never dropped, and makes the exit code 1. The mm deck runs at nominal (no
mismatch sample): the spread over samples is signoff's, at the locked corners.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot", "ss_hot", "ff_low_hot", "ff_cold", "ss_fastpass", "ff_slowpass",
           "tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high", "ss_cold_high", "ss_hot_high", "ff_cold_low"]
# (name, deck or command, parameters, figures to keep)
RUNS = [
    ("bias block", "benches/blocks/bias.sp", [], None),
    ("opamp block", "benches/blocks/opamp.sp", [], None),
    ("opamp block, open-loop copies", "benches/blocks/opamp_ol.sp", [], None),
    ("margin", "--command=python3 benches/margin.py", ["cdet=50p"], ["margin_min_mv", "margin_rest_mv"]),
    ("loop", "--command=python3 benches/loop.py", ["cdet=50p"], None),
    ("func 20p", "benches/func.sp", ["cdet=20p"], ["peak_mv", "vin_v", "vg_headroom_v", "pa_fs_hi_v", "pa_fs_lo_v",
                                                     "sh_rest_v", "out_rest_v", "sh_fs_hi_v", "sh_fs_lo_v"]),
    ("func 50p", "benches/func.sp", ["cdet=50p"], ["peak_mv", "pa_fs_hi_v", "pa_fs_lo_v", "sh_fs_hi_v", "sh_fs_lo_v"]),
    ("mm 50p, nominal", "benches/mm.sp", ["cdet=50p"], ["ratio", "undershoot_high_pct", "undershoot_low_pct", "baseline_mv"]),
    ("pileup 50p", "benches/pileup.sp", ["cdet=50p"], ["err_pct"]),
    ("pileup_low 50p", "benches/pileup_low.sp", ["cdet=50p"], ["err_pct", "pa_drop_mv"]),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*(?:e[-+]?\d+)?|nan|inf))\s*$", re.M | re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*$|Timestep too small|simulation\(s\) aborted|^Traceback", re.M)


def run(job):
    name, bench, params, keep, corner, out = job
    folder = out / f"{re.sub(r'[^a-z0-9]+', '_', name.lower())}-{corner}"
    if bench.startswith("--command="):
        argv = [str(ROOT / "tools/run-deck"), "--command", bench.split("=", 1)[1], corner, *params, "--out", str(folder)]
    else:
        argv = [str(ROOT / "tools/run-deck"), bench, corner, *params, "--out", str(folder)]
    if not bench.startswith("benches/blocks/"):
        argv.append("--extracted")
    done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    figures = {}
    for key, value in FIGURE.findall(log):
        if keep is None or key in keep:
            figures.setdefault(key, []).append(float(value))
    bad = ERROR.search(log)
    failure = None
    if done.returncode or bad:
        failure = f"exit {done.returncode}" + (f", {bad[0].strip()[:80]}" if bad else "") + f" (see {folder}/run.log)"
    return name, corner, figures, failure


def shown(values):
    return " / ".join(f"{v:.4g}" for v in values)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(name, bench, params, keep, corner, out) for name, bench, params, keep in RUNS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))
    table = {}
    failures = []
    for name, corner, figures, failure in results:
        if failure:
            failures.append(f"- {name} at {corner}: {failure}")
        for key, values in figures.items():
            table.setdefault((name, key), {})[corner] = values
    lines = ["# Corners and crossings (tools/crossings.py, tools/run-deck: the channel's benches on the extracted "
             "core, the block benches on schematic leaves)", "",
             "| bench | figure | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for (name, key), by_corner in table.items():
        lines.append(f"| {name} | {key} | " + " | ".join(shown(by_corner.get(c, [])) or "-" for c in CORNERS) + " |")
    lines += ["", "Failed runs:" if failures else "Failed runs: none.", *failures]
    (out / "crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
