"""Tests of model/hits.py on known answers: the Poisson rate, the truncated Moyal spectrum, the summed
PWL pulses, the include (read back and run in ngspice into 1 pF), the CSV, and the command line.
Statistical bounds are stated beside each test; seeds are fixed, so each result is repeatable.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/hits"
sys.path.insert(0, str(ROOT / "model"))
import hits  # noqa: E402

FC = 1e-15
E1 = 1 - math.exp(-1)       # share of exponential gaps shorter than their mean


def cdf(q, mpv, width, floor, cap):
    """CDF of the Moyal spectrum truncated to floor..cap, from the standard Moyal's closed form."""
    lo, hi = (hits.moyal_cdf((x - mpv) / width) for x in (floor, cap))
    return np.clip([(hits.moyal_cdf((x - mpv) / width) - lo) / (hi - lo) for x in np.ravel(q)], 0, 1)


def quantile(p, mpv, width, floor, cap):
    lo, hi = floor, cap
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if cdf(mid, mpv, width, floor, cap)[0] < p else (lo, mid)
    return (lo + hi) / 2


def ks(q, mpv, width, floor, cap):
    """Largest distance between the sample's CDF and the truncated Moyal's."""
    q = np.sort(q)
    model = cdf(q, mpv, width, floor, cap)
    n = len(q)
    return max(np.max(np.arange(1, n + 1) / n - model), np.max(model - np.arange(n) / n))


def mode(q, width):
    """Mode by a parabola through the log of a fine histogram within width/2 of its smoothed top.
    On a Moyal this reads mpv + width/40 (the cubic term of the log density over that span)."""
    step = width / 20
    edges = np.arange(q.min(), q.max() + step, step)
    n, _ = np.histogram(q, edges)
    centre = (edges[1:] + edges[:-1]) / 2
    top = centre[np.argmax(np.convolve(n, np.ones(9) / 9, "same"))]
    near = np.abs(centre - top) <= width / 2
    a, b, _ = np.polyfit(centre[near], np.log(n[near]), 2)
    return -b / (2 * a)


# ---- the train: rate, start, duration, seed ----

@pytest.mark.parametrize("rate", [600e3, 150e3], ids=["600k", "150k"])
def test_rate_and_exponential_gaps(rate):
    # 20000 gaps: the mean's relative sd is 0.7 %, so 3 % is over 4 sd; the share of gaps under the
    # mean has sd 0.34 %, bound 1.5 % (a periodic or uniform train reads 0, 1 or 0.5)
    t0 = 2e-6
    t = hits.make_train(3, count=20000, rate=rate, t0=t0)[:, 0]
    gaps = np.diff(np.concatenate([[t0], t]))
    assert len(t) == 20000 and np.all(gaps >= 0)
    assert abs(len(t) / (t[-1] - t0) / rate - 1) < 0.03
    assert abs(np.mean(gaps < 1 / rate) - E1) < 0.015


def test_first_hit_after_t0_and_times_on_ps_grid():
    base = hits.make_train(5, count=50)
    late = hits.make_train(5, count=50, t0=2e-6)
    assert base[0, 0] > 0 and late[0, 0] > 2e-6
    assert np.allclose(late[:, 0] - base[:, 0], 2e-6, rtol=0, atol=1.01e-12)
    assert np.array_equal(late[:, 1], base[:, 1])
    ps = late[:, 0] * 1e12
    assert np.all(np.abs(ps - np.rint(ps)) < 1e-3)


def test_duration_is_a_prefix_of_the_count_train():
    # 20000 expected hits: Poisson sd 141, 3 % is 4 sd
    t0, span = 1e-6, 20000 / 600e3
    short = hits.make_train(9, duration=span, t0=t0)
    long = hits.make_train(9, count=len(short) + 1, t0=t0)
    assert abs(len(short) / 20000 - 1) < 0.03
    assert np.array_equal(short, long[:-1])
    assert short[-1, 0] < t0 + span <= long[-1, 0]


def test_same_seed_same_train_other_seed_other_train():
    a, b, c = (hits.make_train(s, count=200) for s in (4, 4, 5))
    assert np.array_equal(a, b)
    assert not np.any(a[:, 0] == c[:, 0]) and not np.any(a[:, 1] == c[:, 1])
    assert np.array_equal(hits.make_train(4, count=20), a[:20])   # a longer train starts with a shorter


def test_make_train_refuses():
    for bad in (dict(seed=None, count=3), dict(seed=1, count=2.5), dict(seed=1, count=True, duration=1e-6)):
        with pytest.raises((TypeError, ValueError)):
            hits.make_train(**bad)
    with pytest.raises(ValueError, match="keeps"):          # floor..cap holds about 1e-5 of the spectrum
        hits.make_train(1, count=3, floor=99e-15)


# ---- the spectrum ----

@pytest.mark.parametrize("spectrum, seed", [("hi", 21), ("lo", 22)])
def test_spectrum_mode_quartiles_and_shape(spectrum, seed):
    # 200000 charges at the range's defaults. Mode: the estimator reads mpv + width/40; its scatter
    # over seeds is about 0.05 width, bound 0.2 width (1 fC at mpv 20 fC). Quartiles of the sample
    # against the closed form within 0.05 width (sd about 0.005 width): a width off by 2 moves the
    # interquartile range (2.56 width) by 1.3 width, a swapped sign moves the median by 1.6 width.
    # Largest CDF distance (KS) under 0.01 (sd about 0.001).
    p = dict(hits.SPECTRA[spectrum])
    q = hits.make_train(seed, count=200000, **p)[:, 1]
    mpv, width, cap = p["mpv"], p["width"], p["cap"]
    floor = 0.1 * mpv
    assert abs(mode(q, width) - (mpv + width / 40)) < 0.2 * width
    for share in (0.25, 0.5, 0.75):
        assert abs(np.quantile(q, share) - quantile(share, mpv, width, floor, cap)) < 0.05 * width
    assert ks(q, mpv, width, floor, cap) < 0.01


def test_defaults_are_the_high_range():
    assert hits.SPECTRA["hi"] == dict(mpv=20e-15, width=5e-15, cap=100e-15)
    assert hits.SPECTRA["lo"] == dict(mpv=80e-15, width=20e-15, cap=400e-15)
    assert np.array_equal(hits.make_train(2, count=100), hits.make_train(2, count=100, **hits.SPECTRA["hi"],
                                                                          floor=0.1 * 20e-15))


@pytest.mark.parametrize("case", [
    dict(mpv=20 * FC, width=5 * FC, floor=15 * FC, cap=30 * FC),       # 29 % above cap, 10 % below floor
    dict(mpv=20 * FC, width=30 * FC, cap=100 * FC),                    # 21 % above cap; default floor 2 fC: 18 %
])
def test_cap_and_floor_truncate(case):
    # every charge within floor..cap, none equal to a bound; the sample follows the truncated CDF
    # (KS under 0.01 from 50000 charges) and the 0.5 % of the span next to each bound holds no
    # more than twice its expected share plus 0.1 % (a clip would pile 10 to 29 % there)
    q = hits.make_train(8, count=50000, **case)[:, 1]
    floor = case.get("floor", 0.1 * case["mpv"])
    mpv, width, cap = case["mpv"], case["width"], case["cap"]
    assert q.min() > floor and q.max() < cap
    assert ks(q, mpv, width, floor, cap) < 0.01
    edge = 0.005 * (cap - floor)
    for lo, hi in ((cap - edge, cap), (floor, floor + edge)):
        expected = np.diff(cdf([lo, hi], mpv, width, floor, cap))[0]
        assert np.mean((q >= lo) & (q <= hi)) < 2 * expected + 0.001


# ---- the pulses ----

def test_one_pulse_known_points():
    times, current = hits.pwl_points([(1e-6, 20 * FC)])
    ps = np.rint(times * 1e12)
    assert ps.tolist() == [0, 1000000, 1001000, 1004000, 1005000]
    assert np.allclose(current, [0, 0, 5e-6, 5e-6, 0], rtol=1e-12, atol=0)


@pytest.mark.parametrize("first, second", [(20 * FC, 40 * FC), (40 * FC, 20 * FC)], ids=["20f-40f", "40f-20f"])
def test_overlapping_pulses_sum(first, second):
    # pulses 2 ns apart: corners at 0..7 ns after the first; the first's flat top (1..4 ns) and the
    # second's (3..6 ns) meet on 3..4 ns, where the current is the sum of both heights
    s = 1e-6
    times, current = hits.pwl_points([(s + 2e-9, second), (s, first)])      # given out of order
    a, b = first / 4e-9, second / 4e-9
    assert np.rint((times - s) * 1e12)[1:].tolist() == [0, 1000, 2000, 3000, 4000, 5000, 6000, 7000]
    assert np.allclose(current, [0, 0, a, a, a + b, a + b, b, b, 0], rtol=1e-12, atol=0)
    assert np.isclose(current.max(), a + b, rtol=1e-12)


def test_pulses_at_the_same_time_double():
    times, current = hits.pwl_points([(5e-7, 20 * FC), (5e-7, 20 * FC)])
    assert len(times) == 5 and np.isclose(current.max(), 10e-6, rtol=1e-12)


@pytest.mark.parametrize("rate", [600e3, 100e6], ids=["600k", "100meg"])
def test_integral_equals_charge(rate):
    # at 100 MHz most pulses overlap (mean gap 10 ns, 40 % of gaps under 5 ns)
    train = hits.make_train(13, count=3000, rate=rate, t0=1e-6)
    times, current = hits.pwl_points(train)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    assert np.all(current >= 0) and current[0] == 0 and current[-1] == 0
    ps = times * 1e12
    assert np.all(np.abs(ps - np.rint(ps)) < 1e-3)
    area = np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))
    assert abs(area / train[:, 1].sum() - 1) < 1e-6
    if rate > 1e6:
        assert np.mean(np.diff(train[:, 0]) < 5e-9) > 0.3


def test_other_pulse_shapes_keep_the_charge():
    for rise, flat, fall in ((2e-9, 0.0, 1e-9), (1e-9, 10e-9, 3e-9)):
        times, current = hits.pwl_points([(1e-6, 30 * FC)], rise, flat, fall)
        assert np.isclose(current.max(), 30 * FC / (flat + (rise + fall) / 2), rtol=1e-12)
        assert np.isclose(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)), 30 * FC, rtol=1e-9)
    for bad in (dict(rise=0.0), dict(fall=-1e-9), dict(flat=0.5e-12), dict(rise=float("nan"))):
        with pytest.raises(ValueError):
            hits.pwl_points([(1e-6, 30 * FC)], **bad)
    for train in ([(-1e-9, FC)], [(1e-6, float("inf"))]):
        with pytest.raises(ValueError):
            hits.pwl_points(train)


# ---- the include ----

def read_source(path):
    """(first line, source card, times, currents, pairs on each line) of a write_source file."""
    lines = path.read_text().splitlines()
    card = next(k for k, line in enumerate(lines) if line.lower().startswith("i"))
    assert lines[card].endswith("pwl(") and lines[-1] == "+ )"
    body = lines[card + 1:-1]
    assert all(line.startswith("+ ") for line in body)
    values = [float(x) for line in body for x in line[2:].split()]     # ValueError if one is garbled
    assert len(values) % 2 == 0
    pairs = [len(line.split()[1:]) // 2 for line in body]
    return lines[0], lines[card], np.array(values[0::2]), np.array(values[1::2]), pairs


def test_include_reads_back(tmp_path):
    # a hit at 30 ms plus 1 ps: its corners need 14 significant digits to keep 1 ps
    train = np.vstack([hits.make_train(6, count=40, t0=1e-6), [(0.030000000001, 25 * FC)]])
    hits.write_source(tmp_path / "h.inc", train, name="idet", node="inp")
    first, card, times, current, pairs = read_source(tmp_path / "h.inc")
    want_t, want_i = hits.pwl_points(train)
    assert first.startswith("* generated by model/hits.py")
    assert card == "idet 0 inp pwl("             # `NAME 0 NODE`: positive current flows into NODE
    assert max(pairs) <= 10
    assert np.array_equal(np.rint(times * 1e12), np.rint(want_t * 1e12))
    assert np.all(np.abs(times * 1e12 - np.rint(times * 1e12)) < 1e-3) and np.all(np.diff(times) > 0)
    assert np.allclose(current, want_i, rtol=1e-8, atol=0)
    assert np.isclose(times[-2] * 1e12, 0.030000000001e12 + 4000, rtol=0, atol=1e-3)


def test_include_refuses_bad_names(tmp_path):
    for name, node in (("vhit", "in"), ("ihit x", "in"), ("ihit", "0"), ("ihit", "gnd"), ("ihit", "in out")):
        with pytest.raises(ValueError):
            hits.write_source(tmp_path / "h.inc", [(1e-6, FC)], name=name, node=node)


def ngspice_charge(folder, include_text):
    """Run tests/cases/hits/charge_1pf.sp with the include; (time, V(in)) from its wrdata."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "charge_1pf.sp", folder / "deck.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if include_text is not None:
        (folder / "hits.inc").write_text(include_text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*(Error|Fatal)|Timestep too small|Unable to open", log,
                                                  re.M | re.I), log[-3000:]
    data = np.loadtxt(folder / "vin.txt")
    return data[:, 0], data[:, 1]


def check_charge(t, v, train):
    # between pulses V(in) holds the charge so far over 1 pF: 1 ns before each hit and 1 ns after its
    # pulse, and at the end of the run within 0.1 %
    total = train[:, 1].sum() / 1e-12
    assert abs(v[-1] / total - 1) < 1e-3
    starts = train[:, 0]
    lone = np.ones(len(train), bool)                              # hits with no other within 6 ns
    lone[1:] &= np.diff(starts) > 6e-9
    lone[:-1] &= np.diff(starts) > 6e-9
    so_far = np.cumsum(train[:, 1]) / 1e-12
    for k in np.flatnonzero(lone):
        assert abs(np.interp(starts[k] - 1e-9, t, v) - (so_far[k - 1] if k else 0)) < 1e-3 * total
        assert abs(np.interp(starts[k] + 6e-9, t, v) - so_far[k]) < 1e-3 * total


def test_ngspice_seeded_train_from_the_command_line(tmp_path):
    inc, csv = tmp_path / "cli.inc", tmp_path / "cli.csv"
    done = subprocess.run([sys.executable, str(ROOT / "model/hits.py"), "--seed", "7", "--count", "30", "--t0",
                           "2u", "--mpv", "20f", "--width", "5f", "--cap", "70f", "--node", "in", "--name", "ihit",
                           "--pwl", str(inc), "--csv", str(csv)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    train = hits.read_csv(csv)
    assert np.array_equal(train, hits.make_train(7, count=30, t0=2e-6, cap=70e-15))
    assert train[-1, 0] + 5e-9 < 100e-6                             # the deck runs to 100 us
    t, v = ngspice_charge(tmp_path / "run1", inc.read_text())
    check_charge(t, v, train)


def test_ngspice_overlapping_pulses(tmp_path):
    # 2 ns and 0 ns gaps in the train; the end value is the whole charge (1.5 pF*V = 150 fC)
    train = np.array([(1e-6, 20 * FC), (1.000002e-6, 40 * FC), (3e-6, 30 * FC), (3e-6, 10 * FC), (5e-6, 50 * FC)])
    hits.write_source(tmp_path / "o.inc", train)
    t, v = ngspice_charge(tmp_path / "run2", (tmp_path / "o.inc").read_text())
    assert abs(v[-1] - 0.15) < 1.5e-4
    check_charge(t, v, train)


def test_ngspice_check_fails_on_a_missing_or_reversed_source(tmp_path):
    # the checks above fail when the source is absent or points the other way (`NAME NODE 0`)
    train = np.array([(1e-6, 20 * FC), (2e-6, 30 * FC)])
    hits.write_source(tmp_path / "r.inc", train)
    reversed_source = (tmp_path / "r.inc").read_text().replace("ihit 0 in pwl(", "ihit in 0 pwl(")
    for k, text in enumerate(["* no source here\n", reversed_source]):
        t, v = ngspice_charge(tmp_path / f"run{k}", text)
        with pytest.raises(AssertionError):
            check_charge(t, v, train)
    with pytest.raises(AssertionError, match="Could not find include file"):     # no include: the run fails
        ngspice_charge(tmp_path / "run_missing", None)


# ---- the CSV ----

def test_csv_round_trip(tmp_path):
    train = hits.make_train(1, count=100, t0=3e-6)
    hits.write_csv(tmp_path / "t.csv", train)
    text = (tmp_path / "t.csv").read_text().splitlines()
    assert text[0] == "index,t_s,q_c" and len(text) == 101 and text[1].startswith("0,")
    assert np.array_equal(hits.read_csv(tmp_path / "t.csv"), train)


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    "index,t,q\n0,1e-6,1e-15\n",                          # wrong header
    "0,1e-6,1e-15\n",                                     # no header
    "index,t_s,q_c\n0,1e-6\n",                            # a cell short
    "index,t_s,q_c\n0,1e-6,1e-15,7\n",                    # a cell over
    "index,t_s,q_c\n0,1e-6,abc\n",                        # not a number
    "index,t_s,q_c\n1,1e-6,1e-15\n",                      # index not 0
    "index,t_s,q_c\n0,1e-6,1e-15\n0,2e-6,1e-15\n",        # index repeated
    "index,t_s,q_c\n0,1e-6,nan\n",                        # not finite
    "index,t_s,q_c\n0,-1e-6,1e-15\n",                     # before 0
    "index,t_s,q_c\n0,1e-6,-1e-15\n",                     # negative charge
    "index,t_s,q_c\n0,2e-6,1e-15\n1,1e-6,1e-15\n",        # time goes back
    "index,t_s,q_c\n0,1e-6,1e-15\n\n",                    # blank row
])
def test_read_csv_refuses_garbled_files(tmp_path, text):
    (tmp_path / "bad.csv").write_text(text)
    with pytest.raises(ValueError):
        hits.read_csv(tmp_path / "bad.csv")


def test_read_csv_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        hits.read_csv(tmp_path / "none.csv")


# ---- the command line ----

@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("600k", 6e5), ("1meg", 1e6), ("1MEG", 1e6), ("1M", 1e-3),
                                         ("20f", 2e-14), ("3.5e-9", 3.5e-9), (".5p", 5e-13), ("-2n", -2e-9),
                                         ("7", 7.0)])
def test_numbers_with_suffixes(text, value):
    assert hits.number(text) == value                              # the same float as the literal


@pytest.mark.parametrize("text", ["20x", "", "1e", "nan", "inf", "--1", "2 u", "5fC", "1e-3.5"])
def test_numbers_garbled(text):
    with pytest.raises(Exception):
        hits.number(text)


@pytest.mark.parametrize("args", [
    ["--count", "30", "--rate", "0"],
    ["--count", "30", "--rate", "-600k"],
    ["--count", "0"],
    ["--count", "-3"],
    ["--count", "2.5"],
    ["--count", "30", "--cap", "10f", "--floor", "10f"],
    ["--count", "30", "--cap", "10f", "--floor", "12f", "--mpv", "5f"],
    ["--count", "30", "--cap", "15f"],
    ["--count", "30", "--mpv", "20x"],
    ["--count", "30", "--width", "abc"],
    ["--count", "30", "--width", "0"],
    ["--count", "30", "--floor", "-1f"],
    ["--count", "30", "--t0", "-1u"],
    ["--count", "thirty"],
    [],                                                   # neither count nor duration
    ["--count", "30", "--duration", "50u"],               # both
    ["--duration", "0"],
    ["--duration", "1n"],                                 # no hit in 1 ns (first gap ~1.7 us)
    ["--count", "30", "--name", "vhit"],
    ["--count", "30", "--node", "0"],
    ["--count", "30", "--range", "mid"],
    ["--count", "30", "--seed", "-1"],
], ids=lambda args: " ".join(args) or "no size")
def test_cli_refuses_bad_arguments(tmp_path, args, capsys):
    seed = [] if "--seed" in args else ["--seed", "1"]
    out = tmp_path / "x.inc"
    with pytest.raises(SystemExit) as stop:
        hits.main(seed + args + ["--pwl", str(out)])
    assert stop.value.code != 0 and not out.exists()
    assert "error" in capsys.readouterr().err


def test_cli_refuses_no_seed_and_no_output(tmp_path):
    for args in (["--count", "3", "--csv", str(tmp_path / "a.csv")], ["--seed", "1", "--count", "3"]):
        with pytest.raises(SystemExit) as stop:
            hits.main(args)
        assert stop.value.code != 0


def test_cli_low_range_and_duration(tmp_path):
    hits.main(["--seed", "3", "--duration", "40u", "--range", "lo", "--csv", str(tmp_path / "lo.csv")])
    want = hits.make_train(3, duration=40e-6, **hits.SPECTRA["lo"])
    assert np.array_equal(hits.read_csv(tmp_path / "lo.csv"), want)


def test_help_states_the_spectrum_and_pulse():
    done = subprocess.run([sys.executable, str(ROOT / "model/hits.py"), "--help"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0
    for words in ("mpv 20 fC", "width 5 fC", "cap 100 fC", "0.1*mpv", "600k", "1 ns", "flat 3 ns", "Truncated"):
        assert words in done.stdout
