"""Tests of the measurements that the benches make in their .control sections, on known signals.

benches/sweep.inc runs unchanged inside tests/cases/measures/sweep_standin.sp, whose OUT is drawn by
a B-source. Every other bench runs from its own text, with tests/cases/measures/channel_standin.inc
in place of `.include channel_tb.inc`: an ideal channel that integrates the charge of each of the
bench's own hits, so a wrong charge in a bench counts as well. No kit device; ngspice, one thread.
Each case holds its answer worked out here; a missing or garbled input must fail the run.
"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/measures"
LIMITS = tomllib.loads((ROOT / "signoff/groupstrip.limits.toml").read_text())
# what tools/run-deck counts as a failed run, and a meas that failed
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|\bfailed!",
                   re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*(?:e[-+]?\d+)?|nan|inf))", re.M | re.I)
X5 = math.asin(math.sqrt(0.05)) / (math.pi / 2)     # p(x) = sin(pi x / 2)^2 is at 5 % of its peak at x5
Q_E = 1.602177e-19                                   # the electron charge as noise.sp writes it
K_T = 1.38064852e-23 * 300.15                        # ngspice's Boltzmann constant at its default 27 C


@dataclass
class Run:
    log: str
    rc: int
    figures: dict

    def values(self, name):
        return self.figures.get(name, [])

    def one(self, name):
        values = self.values(name)
        assert len(values) == 1, f"{name}: {values}\n{self.log[-3000:]}"
        return values[0]


def ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(float(value))
    return Run(log, done.returncode, figures)


def with_params(text, params):
    """The deck with a .param line for each parameter after its title line."""
    title, body = text.split("\n", 1)
    return title + "\n" + "".join(f".param {name}={value}\n" for name, value in params.items()) + body


def absolute(text, folder):
    """Relative .include paths made absolute from the deck's own folder, as tools/run-deck reads them."""
    def one(match):
        path = Path(match[2])
        return match[0] if path.is_absolute() else match[1] + str((folder / path).resolve())
    return re.sub(r"(?im)^(\.inc\w*\s+)(\S+)[ \t]*$", one, text)


def assert_clean(run):
    assert run.rc == 0 and not ERROR.search(run.log), run.log[-3000:]


def assert_fails(run, *missing):
    """Failed as signoff reads a run: an ngspice error or a failed meas, and no line for these figures."""
    assert run.rc != 0 or ERROR.search(run.log), f"the run did not fail\n{run.log[-3000:]}"
    for name in missing:
        assert not run.values(name), f"{name} printed: {run.values(name)}"


def row(name):
    spec = next(spec for spec in LIMITS["spec"] if spec["name"] == name)
    return spec.get("min", -math.inf), spec.get("max", math.inf)


def line_fit(q, amp):
    """Least-squares slope and the INL (largest distance from the line, % of the line at full scale)."""
    slope, icpt = np.polyfit(q, amp, 1)
    return slope, 100 * np.max(np.abs(amp - (icpt + slope * q))) / (icpt + slope * q[-1])


# --- benches/sweep.inc on drawn pulses ------------------------------------------------------------

SWEEP = dict(qfs=100, tau="75n", base=0.6, pol=1, svg0=0.45, svg_up=0.030, svg_dn=0.012, svg_decoy=0.05)


def sweep(tmp_path, gain=3.0, bend=None, edit=None, **params):
    params = dict(SWEEP, **params)
    q = np.arange(1, 9) * params["qfs"] / 8
    amp = gain * q
    for k, mv in (bend or {}).items():
        amp[k - 1] += mv
    params.update({f"a{k}": amp[k - 1] for k in range(1, 9)})
    text = with_params((CASES / "sweep_standin.sp").read_text(), params)
    text = absolute(edit(text) if edit else text, CASES)
    return ngspice(text, tmp_path), q, amp


@pytest.mark.parametrize("gain, qfs, tau_ns", [(3.0, 100, 75), (0.75, 400, 50)], ids=["hi-75ns", "lo-50ns"])
def test_sweep_known_pulses(tmp_path, gain, qfs, tau_ns):
    run, _, _ = sweep(tmp_path, gain, qfs=qfs, tau=f"{tau_ns}n")
    assert_clean(run)
    assert run.one("gain_mv_fc") == pytest.approx(gain, rel=1e-6)
    assert abs(run.one("inl_pct")) < 1e-6
    assert run.one("peaking_ns") == pytest.approx(tau_ns * (1 - X5), abs=0.005)    # 64.233 ns, 42.822 ns
    assert run.one("svg_exc_mv") == pytest.approx(30.0, rel=1e-6)    # the full-scale hit's, not hit 7's 50 mV
    assert run.one("amp_fs_mv") == pytest.approx(gain * qfs, rel=1e-6)


def test_sweep_gain_doubled(tmp_path):
    run, _, _ = sweep(tmp_path, 6.0)
    assert_clean(run)
    assert run.one("gain_mv_fc") == pytest.approx(6.0, rel=1e-6)
    assert run.one("amp_half_mv") == pytest.approx(300.0, rel=1e-6)


@pytest.mark.parametrize("bend", [{3: 6.0, 6: -2.0}, {3: 2.0, 6: -6.0}], ids=["hit3-worst", "hit6-worst"])
def test_sweep_inl_takes_the_worst_point(tmp_path, bend):
    run, q, amp = sweep(tmp_path, 3.0, bend)
    assert_clean(run)
    slope, inl = line_fit(q, amp)
    assert run.one("gain_mv_fc") == pytest.approx(slope, rel=1e-6)
    assert run.one("inl_pct") == pytest.approx(inl, rel=1e-4)
    # 1.693 % with hit 3 worst (above the line), 1.699 % with hit 6 worst (below it)
    assert inl == pytest.approx(1.693 if bend[3] > 2 else 1.699, abs=1e-3)


@pytest.mark.parametrize("up, down", [(0.030, 0.012), (0.012, 0.030)], ids=["above-larger", "below-larger"])
def test_sweep_svg_takes_the_larger_side(tmp_path, up, down):
    run, _, _ = sweep(tmp_path, svg_up=up, svg_dn=down)
    assert_clean(run)
    assert run.one("svg_exc_mv") == pytest.approx(30.0, rel=1e-6)


def test_sweep_rising_pulse_fails(tmp_path):
    run, _, _ = sweep(tmp_path, pol=-1)
    assert_fails(run, "gain_mv_fc", "inl_pct", "peaking_ns")
    assert run.one("amp_fs_mv") == 0      # no amplitude is read from a pulse that rises


@pytest.mark.parametrize("old, new, missing", [
    ("vqfs qfs 0 {qfs}", "* no vqfs", ["gain_mv_fc"]),
    ("bsvg svg 0", "bsvg svx 0", ["svg_exc_mv"]),
    ("bout out 0", "bout outx 0", ["gain_mv_fc", "inl_pct", "peaking_ns"]),
], ids=["no-qfs", "no-svg", "no-out"])
def test_sweep_missing_input_fails(tmp_path, old, new, missing):
    run, _, _ = sweep(tmp_path, edit=lambda text: text.replace(old, new))
    assert_fails(run, *missing)


# --- the benches' own text on the stand-in channel ------------------------------------------------

# Nominal hit times of each bench (its header; each of its pulses starts 1 ns later).
HITS = {"hi": [1e-6 + 1.5e-6 * k for k in range(8)], "lo": [1e-6 + 1.5e-6 * k for k in range(8)],
        "mm": [0.3e-6, 1.8e-6, 6.8e-6, 8.3e-6], "pileup": [0.5e-6, 0.9e-6, 3.5e-6], "noise": [1e-6],
        "func": [2e-6, 4e-6, 8e-6, 10e-6], "startup": ["{thit}"], "overload": [0.5e-6, 2.5e-6, 12e-6]}
CHANNEL = dict(vdd=1.2, g_hi=3.0, g_lo=0.75, base_hi=0.55, base_lo=0.50, u_hi=0, u_lo=0, w=0, pol=1,
               rn="1meg", cn="20f", rsup=240, svg0=0.45, ksvg=0.1)
NO_OUT = (r"\bout\b", "outx")


def bench(tmp_path, name, standin=None, deck=None, **params):
    """benches/NAME.sp with the stand-in channel; standin and deck are (pattern, replacement) edits."""
    params = dict(CHANNEL, **params)
    for k in range(8):
        params[f"t{k + 1}"] = HITS[name][k] if k < len(HITS[name]) else k + 1
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert text.count(".include channel_tb.inc") == 1
    channel = (CASES / "channel_standin.inc").read_text()
    if standin:
        channel = re.sub(*standin, channel)
    if deck:
        text = re.sub(*deck, text)
    text = absolute(with_params(text.replace(".include channel_tb.inc", channel), params), ROOT / "benches")
    return ngspice(text, tmp_path)


@pytest.mark.parametrize("name, g_hi, g_lo, qfs, gain", [("hi", 3.0, 1.1, 100, 3.0), ("lo", 2.2, 0.75, 400, 0.75),
                                                         ("hi", 6.0, 1.1, 100, 6.0)],
                         ids=["hi", "lo", "hi-gain-doubled"])
def test_sweep_benches(tmp_path, name, g_hi, g_lo, qfs, gain):
    """hi.sp and lo.sp: their hits are k/8 of qfs, in their own range; the other range's gain must not show."""
    run = bench(tmp_path, name, g_hi=g_hi, g_lo=g_lo)
    assert_clean(run)
    assert run.one("gain_mv_fc") == pytest.approx(gain, rel=1e-4)
    assert abs(run.one("inl_pct")) < 2e-3
    assert run.one("peaking_ns") == pytest.approx(75 * (1 - X5), abs=0.005)
    assert run.one("svg_exc_mv") == pytest.approx(0.1 * gain * qfs, rel=1e-4)


@pytest.mark.parametrize("u_hi, u_lo, w", [(0.008, 0.003, 0), (0.003, 0.008, 0), (0.006, -0.004, 0),
                                         (-0.004, 0.006, 0), (0.003, 0.001, 0.005)],
                         ids=["above-hi-larger", "above-lo-larger", "below-in-lo", "below-in-hi", "late-swing"])
def test_mm_known(tmp_path, u_hi, u_lo, w):
    """Tails U of the peak above (U > 0) or on the pulse's side of (U < 0) the baseline, each range its own.
    late-swing: W more 2.9 us after each hit, so the full-scale hit reads U + W; the half-scale hit's
    swing (W / 2 of the full-scale peak, 1.4 us into the window) must not be the one read."""
    run = bench(tmp_path, "mm", u_hi=u_hi, u_lo=u_lo, w=w)
    assert_clean(run)
    assert run.one("baseline_mv") == pytest.approx(550.0, rel=1e-9)      # the high range's rest, not 500
    assert run.one("half_hi_mv") == pytest.approx(3.0 * 50, rel=1e-4)
    assert run.one("half_lo_mv") == pytest.approx(0.75 * 200, rel=1e-4)
    assert run.one("ratio") == pytest.approx(4.0, rel=1e-5)
    assert run.one("undershoot_high_pct") == pytest.approx(100 * (u_hi + w), abs=2e-3)
    assert run.one("undershoot_low_pct") == pytest.approx(100 * (u_lo + w), abs=2e-3)


@pytest.mark.parametrize("g_hi, g_lo, ratio", [(6.0, 0.75, 8.0), (3.0, 1.5, 2.0)], ids=["hi-doubled", "lo-doubled"])
def test_mm_gain_doubled(tmp_path, g_hi, g_lo, ratio):
    run = bench(tmp_path, "mm", g_hi=g_hi, g_lo=g_lo, u_hi=0.005, u_lo=0.005)
    assert_clean(run)
    assert run.one("ratio") == pytest.approx(ratio, rel=1e-5)
    assert run.one("undershoot_high_pct") == pytest.approx(0.5, abs=2e-3)
    assert run.one("undershoot_low_pct") == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("u, gain", [(0.006, 3.0), (-0.006, 3.0), (0.012, 3.0), (0.0, 3.0), (0.006, 6.0)],
                         ids=["residue-above", "residue-below", "residue-doubled", "no-residue", "gain-doubled"])
def test_pileup_known(tmp_path, u, gain):
    """The first hit (100 fC) leaves U of its amplitude: the second (50 fC) reads 50 G - 100 G U from the
    first one's baseline, the lone hit 50 G, so err_pct = 100 |100 G U| / (50 G) = 200 |U|."""
    run = bench(tmp_path, "pileup", u_hi=u, g_hi=gain)
    assert_clean(run)
    assert run.one("second_mv") == pytest.approx(gain * (50 - 100 * u), rel=1e-4)
    assert run.one("lone_mv") == pytest.approx(gain * 50, rel=1e-4)
    assert run.one("err_pct") == pytest.approx(200 * abs(u), abs=2e-3)


@pytest.mark.parametrize("gain", [3.0, 6.0], ids=["gain", "gain-doubled"])
def test_noise_known(tmp_path, gain):
    """OUT's noise is 1 MOhm || 20 fF: v^2 = 4kT R fc (atan(1 GHz / fc) - atan(1 kHz / fc)), fc = 1 / (2 pi R C)."""
    run = bench(tmp_path, "noise", g_hi=gain)
    assert_clean(run)
    fc = 1 / (2 * math.pi * 1e6 * 20e-15)
    vn = math.sqrt(4 * K_T * 1e6 * fc * (math.atan(1e9 / fc) - math.atan(1e3 / fc)))    # 454.0 uV
    assert run.one("out_noise_uv") == pytest.approx(1e6 * vn, rel=1e-3)
    assert run.one("noise_gain_mv_fc") == pytest.approx(gain, rel=1e-4)
    assert run.one("enc_e") == pytest.approx(vn / (gain * 1e12) / Q_E, rel=1e-3)      # 944.6 e at 3 mV/fC


@pytest.mark.parametrize("g_hi, peaks", [(3.0, [150.0, 160.0]), (6.0, [300.0, 160.0])], ids=["gain", "hi-doubled"])
def test_func_known(tmp_path, g_hi, peaks):
    """50 fC in the high range, then 200 fC in the low range (0.8 mV/fC here), in that order."""
    run = bench(tmp_path, "func", g_hi=g_hi, g_lo=0.8)
    assert_clean(run)
    assert run.values("peak_mv") == pytest.approx(peaks, rel=1e-4)


def test_startup_known(tmp_path):
    """Gain 3.0 after the 1 us ramp and 2.8 after the 100 us one (so each run reads its own hit);
    power = 1000 VDD^2 / RSUP."""
    run = bench(tmp_path, "startup", g_hi="{tramp < 10u ? 3.0 : 2.8}")
    assert_clean(run)
    assert run.values("gain_mv_fc") == pytest.approx([3.0, 2.8], rel=2e-4)
    assert run.one("power_mw") == pytest.approx(1000 * 1.2 ** 2 / 240, rel=1e-6)     # 6.0 mW


def test_startup_doubled(tmp_path):
    run = bench(tmp_path, "startup", g_hi=6.0, rsup=120)
    assert_clean(run)
    assert run.values("gain_mv_fc") == pytest.approx([6.0, 6.0], rel=2e-4)
    assert run.one("power_mw") == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("name, missing", [
    ("hi", ["gain_mv_fc", "inl_pct"]),
    ("mm", ["ratio", "undershoot_high_pct", "undershoot_low_pct"]),
    ("pileup", ["err_pct"]),
    ("noise", ["enc_e"]),
], ids=["hi", "mm", "pileup", "noise"])
def test_rising_pulse_fails(tmp_path, name, missing):
    run = bench(tmp_path, name, pol=-1)
    assert_fails(run, *missing)


@pytest.mark.parametrize("name, figure, spec", [("func", "peak_mv", "function"), ("startup", "gain_mv_fc", "startup")],
                         ids=["func", "startup"])
def test_rising_pulse_reads_no_pulse(tmp_path, name, figure, spec):
    """These two print base - min: a rising pulse reads 0, far out of the row, never its own size."""
    run = bench(tmp_path, name, pol=-1)
    values = run.values(figure)
    assert len(values) == 2 and all(abs(value) < 1e-6 for value in values)
    low, high = row(spec)
    assert all(not low <= value <= high for value in values)


@pytest.mark.parametrize("name, standin, deck, missing", [
    ("hi", None, (r"(?m)^vqfs .*$", "* no vqfs"), ["gain_mv_fc", "inl_pct"]),
    ("lo", (r"\bbsvg svg\b", "bsvg svx"), None, ["svg_exc_mv"]),
    ("mm", NO_OUT, None, ["baseline_mv", "ratio", "undershoot_high_pct", "undershoot_low_pct"]),
    ("pileup", NO_OUT, None, ["err_pct"]),
    ("noise", NO_OUT, None, ["enc_e"]),
    ("func", NO_OUT, None, ["peak_mv"]),
    ("func", (r"\bbvg vg\b", "bvg vgx"), None, ["vg_headroom_v"]),
    ("startup", NO_OUT, None, ["gain_mv_fc"]),
], ids=["hi-no-qfs", "lo-no-svg", "mm-no-out", "pileup-no-out", "noise-no-out", "func-no-out", "func-no-vg",
        "startup-no-out"])
def test_missing_input_fails(tmp_path, name, standin, deck, missing):
    run = bench(tmp_path, name, standin, deck)
    assert_fails(run, *missing)

# --- benches/extremum.inc on drawn pulses whose peak falls between time points ----------------------

EXTREMUM = dict(tp1="1.2345u", a1=-0.1, tp2="2.1u", a2=0, tau="75n", tmax="5n", sign=-1, need=1,
                **{"from": "1u", "to": "1.5u"})


def extremum(tmp_path, edit=None, **params):
    params = dict(EXTREMUM, **params)
    text = (CASES / "extremum_case.sp").read_text()
    for name in ("tmax", "sign", "need", "from", "to"):     # .control lines take no .param: written in
        text = text.replace("{%s}" % name, str(params.pop(name)))
    text = with_params(text, params)
    text = absolute(edit(text) if edit else text, CASES)
    return ngspice(text, tmp_path)


# The interpolated extremum is held to 1e-4 of the height and 0.1 ns; the extreme sample itself is
# 1.7e-4 and 0.62 ns off at a 5 ns step, so a read without the parabola fails the time.
@pytest.mark.parametrize("a1, sign, tmax", [(-0.1, -1, "5n"), (0.1, 1, "5n"), (-0.2, -1, "5n"), (-0.1, -1, "1n")],
                         ids=["min-5ns", "max-5ns", "min-doubled", "min-1ns"])
def test_extremum_off_grid(tmp_path, a1, sign, tmax):
    run = extremum(tmp_path, a1=a1, sign=sign, tmax=tmax)
    assert_clean(run)
    assert run.one("found_v") == pytest.approx(0.6 + a1, abs=1e-4 * abs(a1))
    assert run.one("found_t") == pytest.approx(1.2345e-6, abs=0.1e-9)
    assert run.one("found_inside") == 1


@pytest.mark.parametrize("a1, a2, t", [(-0.1, -0.15, 2.1e-6), (-0.15, -0.1, 1.2345e-6)], ids=["second-deeper", "first-deeper"])
def test_extremum_takes_the_deeper_of_two(tmp_path, a1, a2, t):
    run = extremum(tmp_path, a1=a1, a2=a2, **{"to": "2.5u"})
    assert_clean(run)
    assert run.one("found_v") == pytest.approx(0.45, abs=1.5e-5)
    assert run.one("found_t") == pytest.approx(t, abs=0.1e-9)


def test_extremum_wrong_sign_fails(tmp_path):
    """The maximum of a falling pulse lies on the flat baseline: no turning point, no value."""
    run = extremum(tmp_path, sign=1)
    assert_fails(run, "found_v")


def test_extremum_tail_may_end_the_window(tmp_path):
    """ex_need = 0: a window that ends on the pulse's falling edge reads the last sample, flagged."""
    run = extremum(tmp_path, need=0, **{"to": "1.2u"})
    assert_clean(run)
    assert run.one("found_inside") == 0
    assert run.one("found_t") == pytest.approx(1.2e-6, abs=5e-9)


@pytest.mark.parametrize("edit, missing", [
    (lambda text: text.replace("let ex_y = v(y)", "let ex_y = v(yx)"), ["found_v"]),
    (lambda text: text.replace("let ex_to = 1.5u", "* no ex_to"), ["found_v"]),
    (lambda text: text.replace("let ex_from = 1u", "let ex_from = 4u").replace("let ex_to = 1.5u", "let ex_to = 5u"),
     ["found_v"]),
], ids=["no-signal", "no-window-end", "window-past-the-run"])
def test_extremum_missing_input_fails(tmp_path, edit, missing):
    run = extremum(tmp_path, edit=edit)
    assert_fails(run, *missing)


@pytest.mark.parametrize("u, gain", [(0.002, 3.0), (-0.002, 3.0), (0.004, 3.0), (0.0, 3.0), (0.002, 6.0)],
                         ids=["residue-above", "residue-below", "residue-doubled", "no-residue", "gain-doubled"])
def test_overload_known(tmp_path, u, gain):
    """The 1 pC hit leaves U of its amplitude: the 50 fC hit 2 us later reads 50 G - 1000 G U from the
    baseline before the 1 pC hit, the lone hit 50 G, so err_pct = 100 |1000 G U| / (50 G) = 2000 |U|."""
    run = bench(tmp_path, "overload", u_hi=u, g_hi=gain)
    assert_clean(run)
    assert run.one("second_mv") == pytest.approx(gain * (50 - 1000 * u), rel=1e-4)
    assert run.one("lone_mv") == pytest.approx(gain * 50, rel=1e-4)
    assert run.one("err_pct") == pytest.approx(2000 * abs(u), abs=2e-3)
    assert run.one("vref2_exc_mv") == 0                        # the stand-in's VREF2 holds
    if u == 0:
        # the 1 pC pulse is G volts high: OUT is back within 3 mV once p(x) < 3 mV / G, that is from
        # x = 2 - (2 / pi) asin(sqrt(3e-3 / G)) (148.5 ns at G = 3); read on the 1 ns time points
        x = 2 - (2 / math.pi) * math.asin(math.sqrt(3e-3 / gain))
        assert run.one("recover_us") == pytest.approx(x * 75e-9 * 1e6, abs=1.5e-3)
    else:
        # a residue of 1000 G |U| mV (6 mV or more here) never comes back before the second hit
        assert run.one("recover_us") == pytest.approx(2.0, abs=2e-3)


def test_overload_rising_pulse_fails(tmp_path):
    run = bench(tmp_path, "overload", pol=-1)
    assert_fails(run, "err_pct")


def test_overload_missing_out_fails(tmp_path):
    run = bench(tmp_path, "overload", NO_OUT)
    assert_fails(run, "err_pct", "recover_us")
