#!/usr/bin/env python3
"""Seeded hit trains for the groupstrip channel: Poisson arrival times, a Landau-like (Moyal) charge
spectrum, and the current pulses that the benches drive into IN.

Train: numpy.random.default_rng(seed) is split into two streams, one for the gaps and one for the
charges, so a longer train of the same seed starts with the shorter one. Gaps are exponential with
mean 1/rate; the first hit is at t0 + the first gap. A train holds either `count` hits or every hit
that starts before t0 + duration. Start times are rounded to 1 ps, the resolution the include keeps.

Spectrum: standard Moyal X = -ln(Z^2), Z standard normal, q = mpv + width*X, whose mode is mpv.
It is truncated, not clipped: a charge above `cap` or below `floor` is drawn again, so no charges
pile up at either bound. The defaults fit the high range (full scale 100 fC): mpv 20 fC, width
5 fC, cap 100 fC, floor 0.1*mpv; the low range (400 fC) is the same spectrum scaled by 4 (SPECTRA).

Pulse: a current into IN rising linearly over `rise`, flat for `flat`, falling over `fall`; its
height is q / (flat + (rise + fall)/2), so with 1, 3 and 1 ns the charge is I*4 ns, as the benches
write their hits. Overlapping pulses sum: the PWL lies on the union of all pulses' corners, and the
current at each corner is the sum of every pulse there.

API: make_train, pwl_points, write_source, write_csv, read_csv; the command line is main().
"""

import argparse
import math
import operator
import re
import sys
from decimal import Decimal
from pathlib import Path

import numpy as np

PS = 1e-12                      # time grid of the trains and of the include (1 ps)
SPECTRA = {                     # defaults per range: mode, width, cap = full scale (C)
    "hi": dict(mpv=20e-15, width=5e-15, cap=100e-15),
    "lo": dict(mpv=80e-15, width=20e-15, cap=400e-15),
}
HEADER = "index,t_s,q_c"
PAIRS_PER_LINE = 8              # time/current pairs on one continuation line of the include
MIN_ACCEPT = 1e-4               # least share of the Moyal spectrum that floor..cap may keep
MAX_ROUNDS = 100                # redraw rounds before the truncated draw gives up


def moyal_cdf(x):
    """P(X <= x) of the standard Moyal: X <= x exactly when |Z| >= exp(-x/2)."""
    return math.erfc(math.exp(-x / 2) / math.sqrt(2)) if x > -1400 else 0.0


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value}")
    return value


def make_train(seed, count=None, duration=None, rate=600e3, t0=0.0, mpv=20e-15, width=5e-15,
               cap=100e-15, floor=None):
    """Return an (n, 2) array of (start time s, charge C), times increasing."""
    seed = operator.index(seed)                 # a fixed integer: None would seed from the OS
    rate, t0, mpv, width, cap = (_finite(n, v) for n, v in
                                 (("rate", rate), ("t0", t0), ("mpv", mpv), ("width", width), ("cap", cap)))
    floor = 0.1 * mpv if floor is None else _finite("floor", floor)
    if (count is None) == (duration is None):
        raise ValueError("give one of count and duration")
    if count is not None:
        count = operator.index(count)
        if count < 1:
            raise ValueError(f"count must be at least 1, not {count}")
    else:
        duration = _finite("duration", duration)
        if duration <= 0:
            raise ValueError(f"duration must be positive, not {duration}")
    if rate <= 0:
        raise ValueError(f"rate must be positive, not {rate}")
    if t0 < 0:
        raise ValueError(f"t0 must not be negative, not {t0}")
    if mpv <= 0 or width <= 0:
        raise ValueError(f"mpv and width must be positive, not {mpv} and {width}")
    if floor <= 0:
        raise ValueError(f"floor must be positive, not {floor}")
    if cap <= floor:
        raise ValueError(f"cap ({cap}) must be above floor ({floor})")
    if cap < mpv:
        raise ValueError(f"cap ({cap}) must not be below mpv ({mpv})")
    accept = moyal_cdf((cap - mpv) / width) - moyal_cdf((floor - mpv) / width)
    if accept < MIN_ACCEPT:
        raise ValueError(f"floor..cap keeps {accept:.2g} of the spectrum, under {MIN_ACCEPT}")
    gap_rng, charge_rng = np.random.default_rng(seed).spawn(2)

    # times: whole batches of gaps, put on the 1 ps grid (1e12 is exact, PS is not), then cut at count
    # or at the end of the duration
    if count is not None:
        t = np.rint((t0 + np.cumsum(gap_rng.exponential(1 / rate, count))) / PS) / 1e12
    else:
        t, last, batch = [], t0, int(rate * duration * 1.1) + 16
        while last < t0 + duration:
            times = last + np.cumsum(gap_rng.exponential(1 / rate, batch))
            t.append(times)
            last = times[-1]
        t = np.rint(np.concatenate(t) / PS) / 1e12
        t = t[t < t0 + duration]

    # charges: Moyal draws in order, those outside floor..cap dropped and drawn again (truncation)
    q, have = [np.zeros(0)], 0
    for _ in range(MAX_ROUNDS):
        z = charge_rng.standard_normal(int((len(t) - have) / accept * 1.1) + 16)
        with np.errstate(divide="ignore"):
            draw = mpv - width * np.log(z * z)  # z = 0 gives +inf, which the cap drops
        draw = draw[(draw >= floor) & (draw <= cap)]
        q.append(draw)
        have += len(draw)
        if have >= len(t):
            break
    else:
        raise RuntimeError(f"truncated draw still short after {MAX_ROUNDS} rounds")
    q = np.concatenate(q)[:len(t)]
    return np.column_stack([t, q])


def _whole_ps(name, value, least):
    n = round(_finite(name, value) / PS)
    if abs(value / PS - n) > 1e-6 or n < least:
        raise ValueError(f"{name} must be a whole number of ps, at least {least} ps, not {value}")
    return n


def pwl_points(train, rise=1e-9, flat=3e-9, fall=1e-9):
    """(times s, currents A) of the summed pulses: strictly increasing times from 0 on the 1 ps grid."""
    train = np.asarray(train, dtype=float).reshape(-1, 2)
    if not np.all(np.isfinite(train)):
        raise ValueError("train holds a value that is not a finite number")
    if np.any(train[:, 0] < 0):
        raise ValueError("train holds a hit before time 0")
    r, f, g = _whole_ps("rise", rise, 1), _whole_ps("flat", flat, 0), _whole_ps("fall", fall, 1)
    span = r + f + g
    order = np.argsort(train[:, 0], kind="stable")
    start = np.rint(train[order, 0] / PS).astype(np.int64)
    height = train[order, 1] / ((f + (r + g) / 2) * PS)
    corners = np.unique(np.concatenate([[0], start, start + r, start + r + f, start + span]))
    # the pulses active at a corner b start in (b - span, b]: a contiguous run of the sorted starts
    first = np.searchsorted(start, corners - span, side="right")
    stop = np.searchsorted(start, corners, side="right")
    current = np.zeros(len(corners))
    for j in range(int((stop - first).max())):
        k = first + j
        on = k < stop
        u = corners[on] - start[k[on]]          # ps since that pulse's start, 0 <= u < span
        shape = np.where(u < r, u / r, np.where(u <= r + f, 1.0, (span - u) / g))
        current[on] += height[k[on]] * shape
    return corners / 1e12, current


def write_source(path, train, name="ihit", node="in", rise=1e-9, flat=3e-9, fall=1e-9, comment=None):
    """Write an ngspice include: `NAME 0 NODE pwl(...)`, so a positive current flows into NODE."""
    if not re.fullmatch(r"[iI]\w*", name):
        raise ValueError(f"source name {name!r} must be a SPICE current source name (i...)")
    if not re.fullmatch(r"[A-Za-z_][\w.]*", node) or node.lower() == "gnd":
        raise ValueError(f"node {node!r} is not a node name other than ground")
    times, current = pwl_points(train, rise, flat, fall)
    ps = np.rint(times / PS).astype(np.int64)
    digits = max(7, len(str(int(ps[-1]))))      # significant digits that keep the last time to 1 ps
    cells = [f"{t:.{digits - 1}e} {i:.9e}" for t, i in zip(times, current)]
    lines = [f"* generated by model/hits.py: {comment or f'{len(train)} hits'}",
             f"* pulses {rise:g} s rise, {flat:g} s flat, {fall:g} s fall; current into {node}",
             f"{name} 0 {node} pwl("]
    lines += ["+ " + "  ".join(cells[k:k + PAIRS_PER_LINE]) for k in range(0, len(cells), PAIRS_PER_LINE)]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def write_csv(path, train):
    """Write the hits, one a row: index, start time (s), charge (C), in round-trip precision."""
    train = np.asarray(train, dtype=float).reshape(-1, 2)
    rows = [HEADER] + [f"{k},{t!r},{q!r}" for k, (t, q) in enumerate(train.tolist())]
    Path(path).write_text("\n".join(rows) + "\n")


def read_csv(path):
    """Read a file of write_csv back as an (n, 2) array; a missing file, wrong header or bad row raises."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise ValueError(f"{path}: first line must be {HEADER!r}")
    train = []
    for k, line in enumerate(lines[1:]):
        cells = line.split(",")
        try:
            if len(cells) != 3 or int(cells[0]) != k:
                raise ValueError
            t, q = float(cells[1]), float(cells[2])
        except ValueError:
            raise ValueError(f"{path}, line {k + 2}: not hit {k} as 'index,t_s,q_c': {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(q)) or t < 0 or q <= 0 or (train and t < train[-1][0]):
            raise ValueError(f"{path}, line {k + 2}: time must be >= 0 and not decrease, charge > 0: {line!r}")
        train.append((t, q))
    return np.array(train, dtype=float).reshape(-1, 2)


SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9", "": ""}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)


def number(text):
    """A number with an optional SPICE suffix (f p n u m k meg g, any case; m is milli): '2u' -> 2e-6."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    # in decimal, so that '20f' is the same float as 20e-15
    return float(Decimal(match[1]) * Decimal("1" + SUFFIX[match[2].lower()]))


def whole(text):
    value = number(text)
    if value != int(value):
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}")
    return int(value)


DESCRIPTION = """\
Write a seeded Poisson hit train with a Moyal (Landau-like) charge spectrum as an ngspice current
source and/or a CSV of the hits. Numbers take SPICE suffixes (f p n u m k meg; m is milli).

Train: exponential gaps of mean 1/rate, first hit at t0 + the first gap; --count hits, or every hit
that starts before t0 + --duration. Start times on a 1 ps grid.
Spectrum: q = mpv + width*X, X = -ln(Z^2), Z standard normal (mode at mpv). Truncated, not clipped:
charges above --cap or below --floor are drawn again. Defaults per --range:
  hi (full scale 100 fC): mpv 20 fC, width 5 fC, cap 100 fC;  lo (400 fC): mpv 80 fC, width 20 fC,
  cap 400 fC;  floor 0.1*mpv.
Pulse: current into NODE, rising linearly in 1 ns, flat 3 ns, falling in 1 ns (charge = I*4 ns);
overlapping pulses sum. Source line: NAME 0 NODE pwl(t1 i1 t2 i2 ...), seconds and amperes.
CSV: header index,t_s,q_c; t_s the pulse's start (s), q_c its charge (C)."""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model/hits.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--seed", type=int, required=True, help="seed of numpy.random.default_rng")
    size = parser.add_mutually_exclusive_group(required=True)
    size.add_argument("--count", type=whole, help="number of hits")
    size.add_argument("--duration", type=number, help="span after t0 in which hits start (s)")
    parser.add_argument("--rate", type=number, default=600e3, help="mean hit rate (Hz), default 600k")
    parser.add_argument("--t0", type=number, default=0.0, help="time the train starts from (s), default 0")
    parser.add_argument("--range", choices=SPECTRA, default="hi", help="range whose spectrum defaults apply")
    parser.add_argument("--mpv", type=number, help="most probable charge (C), default 20f (hi), 80f (lo)")
    parser.add_argument("--width", type=number, help="Moyal width (C), default 5f (hi), 20f (lo)")
    parser.add_argument("--cap", type=number, help="largest charge (C), default 100f (hi), 400f (lo)")
    parser.add_argument("--floor", type=number, help="smallest charge (C), default 0.1*mpv")
    parser.add_argument("--name", default="ihit", help="current source name, default ihit")
    parser.add_argument("--node", default="in", help="node the current flows into, default in")
    parser.add_argument("--pwl", help="path of the ngspice include to write")
    parser.add_argument("--csv", help="path of the CSV of hits to write")
    args = parser.parse_args(argv)
    if not (args.pwl or args.csv):
        parser.error("give --pwl and/or --csv")
    spectrum = dict(SPECTRA[args.range])
    spectrum.update({k: getattr(args, k) for k in ("mpv", "width", "cap") if getattr(args, k) is not None})
    try:
        train = make_train(args.seed, count=args.count, duration=args.duration, rate=args.rate, t0=args.t0,
                           floor=args.floor, **spectrum)
        if len(train) == 0:
            raise ValueError("no hit starts within the duration")
        about = (f"seed {args.seed}, {len(train)} hits, rate {args.rate:g} Hz, t0 {args.t0:g} s, mpv "
                 f"{spectrum['mpv']:g} C, width {spectrum['width']:g} C, cap {spectrum['cap']:g} C, floor "
                 f"{args.floor if args.floor is not None else 0.1 * spectrum['mpv']:g} C")
        if args.pwl:
            write_source(args.pwl, train, name=args.name, node=args.node, comment=about)
        if args.csv:
            write_csv(args.csv, train)
    except (ValueError, OSError) as error:
        parser.error(str(error))
    print(f"{about}; charges {train[:, 1].min():.4g}..{train[:, 1].max():.4g} C; last hit {train[-1, 0]:.6g} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
