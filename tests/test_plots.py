"""Tests of the datasheet's readers, fits and plots (tools/datasheet_runs.py, doc/plots.py), and of the
lines that write the datasheet's data in benches/func.sp and benches/sweep.inc.

Inputs in tests/cases/plots/; each case holds its answer worked out here. A missing or garbled input
must fail; where a worst is picked, unequal values are tried in both orders.
"""

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/plots"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_runs as dr  # noqa: E402
import plots  # noqa: E402
from datasheet_runs import DataError  # noqa: E402
from test_measures import assert_clean, bench, sweep  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


# --- the ngspice log's figures ------------------------------------------------------------------

def test_figures_of_a_noise_log():
    figures = dr.check_figures(dr.parse_figures((CASES / "noise_run.log").read_text()), "noise")
    assert figures == {"enc_e": 1234.5, "noise_gain_mv_fc": 2.99, "out_noise_uv": 1436.0}


def test_func_log_keeps_both_peaks_in_order():
    figures = dr.check_figures(dr.parse_figures((CASES / "func_run.log").read_text()), "func")
    assert figures["peak_mv"] == [148.6423249, 150.22697716]       # high range first, then low


@pytest.mark.parametrize("case, bench", [("noise_run_nan.log", "noise"), ("noise_run_short.log", "noise"),
                                         ("noise_run.log", "func")], ids=["inf", "no-enc", "func-from-noise"])
def test_bad_log_fails(case, bench):
    with pytest.raises(DataError):
        dr.check_figures(dr.parse_figures((CASES / case).read_text()), bench)


# --- signoff sim's verdict: a row's miss is no failed run ------------------------------------------

CONDITIONS = {"enc_high": ["20p"], "enc_high_stretch": None, "function": ["20p", "50p"]}


def verdict(case, rc, corner="fast_hot"):
    return dr.signoff_verdict((CASES / case).read_text(), rc, "noise", corner, "50p", "case.log", CONDITIONS)


def test_signoff_met_run_passes():
    verdict("signoff_met.log", 0, "tt")


def test_signoff_missed_row_alone_is_no_failed_run():
    verdict("signoff_missed.log", 1)


@pytest.mark.parametrize("case, rc, corner", [("signoff_fault.log", 1, "fast_hot"), ("signoff_met.log", 1, "tt"),
                                              ("signoff_missed.log", 2, "fast_hot"), ("signoff_missed.log", 1, "tt")],
                         ids=["fault", "exit-1-nothing-missed", "exit-2", "other-run's-summary"])
def test_signoff_failed_run_fails(case, rc, corner):
    with pytest.raises(DataError):
        verdict(case, rc, corner)


@pytest.mark.parametrize("cdet, where", [("50p", "outside the row's conditions (cdet 20p)"), ("20p", "at the row's own cdet")])
def test_missed_rows_say_where(cdet, where):
    rows = [line for line in (CASES / "signoff_missed.log").read_text().splitlines() if line.startswith("row ")]
    missed = dr.missed_rows(rows, cdet, CONDITIONS)
    assert len(missed) == 1 and missed[0].startswith("row enc_high, missed") and missed[0].endswith(f"[{where}]")


def test_missed_rows_none_when_met():
    rows = [line for line in (CASES / "signoff_met.log").read_text().splitlines() if line.startswith("row ")]
    assert dr.missed_rows(rows, "50p", CONDITIONS) == []       # only the stretch row missed


def test_row_conditions_from_the_limits():
    conditions = dr.row_cdets()
    assert conditions["enc_high"] == ["20p"] and conditions["enc_high_stretch"] is None


# --- sweep points, gain and INL -----------------------------------------------------------------

def test_sweep_line_known():
    """amp = 0.5 mV + 3 mV/fC x q: gain 3, intercept 0.5, INL 0."""
    q, amp = dr.read_points(CASES / "sweep_line.txt")
    gain, icpt, inl, dev = dr.sweep_fit(q, amp)
    assert list(q) == [12.5 * k for k in range(1, 9)]
    assert gain == pytest.approx(3.0, rel=1e-12)
    assert icpt == pytest.approx(0.5, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case, worst_hit, inl", [("sweep_bend_hit3.txt", 3, 1.69330), ("sweep_bend_hit6.txt", 6, 1.69897)],
                         ids=["hit3-worst", "hit6-worst"])
def test_sweep_inl_takes_the_worst_point(case, worst_hit, inl):
    """3 mV/fC with hit 3 +6 mV and hit 6 -2 mV, or hit 3 +2 mV and hit 6 -6 mV: the line is 2.97714 mV/fC
    either way, the worst point is the larger bend, above the line in one case and below it in the other."""
    q, amp = dr.read_points(CASES / case)
    gain, _, got, dev = dr.sweep_fit(q, amp)
    assert gain == pytest.approx(2.977142857, rel=1e-8)
    assert got == pytest.approx(inl, abs=1e-5)
    assert int(np.argmax(np.abs(dev))) + 1 == worst_hit
    assert np.sign(dev[worst_hit - 1]) == (1 if worst_hit == 3 else -1)


@pytest.mark.parametrize("case", ["sweep_garbled.txt", "sweep_seven.txt", "sweep_no_header.txt", "no_such_file.txt"])
def test_bad_points_fail(case):
    with pytest.raises(DataError):
        dr.read_points(CASES / case)


# --- the ENC fit and the worst corner -----------------------------------------------------------

def test_enc_fit_known_line():
    """ENC = 400 e + 30 e/pF x C at 20, 35 and 50 pF gives back a = 400, b = 30."""
    a, b = dr.fit_line([20, 35, 50], [1000, 1450, 1900])
    assert (a, b) == (pytest.approx(400, abs=1e-9), pytest.approx(30, rel=1e-12))


def test_enc_fit_in_either_order_of_points():
    assert dr.fit_line([50, 20, 35], [1900, 1000, 1450]) == pytest.approx((400, 30))


@pytest.mark.parametrize("x, y", [([20, 20, 20], [1, 2, 3]), ([20], [1000]), ([20, 35], [1000])],
                         ids=["one-x", "one-point", "unequal-lengths"])
def test_enc_fit_needs_a_line(x, y):
    with pytest.raises(DataError):
        dr.fit_line(x, y)


@pytest.mark.parametrize("values, larger, pick", [({"tt": 1000, "fast_hot": 1200}, True, "fast_hot"),
                                                  ({"tt": 1200, "fast_hot": 1000}, True, "tt"),
                                                  ({"tt": 1000, "fast_hot": 1200}, False, "tt"),
                                                  ({"tt": 1200, "fast_hot": 1000}, False, "fast_hot")],
                         ids=["largest-second", "largest-first", "least-first", "least-second"])
def test_worst_in_both_orders(values, larger, pick):
    assert dr.worst(values, larger) == (pick, values[pick])


def test_worst_of_nothing_fails():
    with pytest.raises(DataError):
        dr.worst({})


def noise_records(enc_at):
    """noise runs whose ENC is a + b C with the corner's (a, b)."""
    return [{"bench": "noise", "corner": corner, "cdet": cdet, "status": "ok",
             "figures": {"enc_e": a + b * dr.cdet_pf(cdet)}}
            for corner, (a, b) in enc_at.items() for cdet in dr.NOISE_CDETS]


@pytest.mark.parametrize("fits, worst_corner, worst_e", [
    ({"tt": (400, 30), "slow_cold": (300, 40), "fast_hot": (500, 35)}, "fast_hot", 1200),
    ({"tt": (500, 35), "slow_cold": (300, 40), "fast_hot": (400, 30)}, "tt", 1200)],
    ids=["fast_hot-worst", "tt-worst"])
def test_enc_table_fits_and_worst(fits, worst_corner, worst_e):
    got = dr.enc_fits(noise_records(fits))
    for corner, (a, b) in fits.items():
        assert (got[corner]["a"], got[corner]["b"]) == (pytest.approx(a), pytest.approx(b))
    text = dr.enc_table(got, CORNERS, 1500, "20p", "build/datasheet")
    assert f"Largest ENC at 20 pF: {worst_e} e at {worst_corner}" in text
    assert ": met." in text
    assert f"| {worst_corner} | {worst_e} |" in text


@pytest.mark.parametrize("a_slow, verdict", [(710, "NOT met"), (700, "met")], ids=["1510-e-missed", "1500-e-met"])
def test_enc_table_says_when_the_limit_is_missed(a_slow, verdict):
    """The limit is at most 1500 e: 1510 e misses it, 1500 e meets it."""
    text = dr.enc_table(dr.enc_fits(noise_records({"tt": (400, 30), "slow_cold": (a_slow, 40), "fast_hot": (400, 30)})),
                        CORNERS, 1500, "20p", "build/datasheet")
    assert f"{a_slow + 800} e at slow_cold" in text and text.rstrip().endswith(f": {verdict}.")


def test_enc_table_marks_a_missing_corner():
    text = dr.enc_table(dr.enc_fits(noise_records({"tt": (400, 30)})), CORNERS, 1500, "20p", "build/datasheet")
    assert "| slow_cold | missing |" in text and "| fast_hot | missing |" in text
    assert "not judged: no run at slow_cold, fast_hot" in text and "met" not in text


def test_enc_table_judges_no_limit_with_a_corner_short_of_its_20pf_point():
    """fast_hot has 35 and 50 pF only; its 20 pF run failed: no worst is claimed from the other corners."""
    records = noise_records({"tt": (400, 30), "slow_cold": (300, 40), "fast_hot": (500, 35)})
    next(r for r in records if r["corner"] == "fast_hot" and r["cdet"] == "20p")["status"] = "failed: case"
    text = dr.enc_table(dr.enc_fits(records), CORNERS, 1500, "20p", "build/datasheet")
    assert "| fast_hot | missing | 1725 | 2250 | - | - | - |" in text
    assert "not judged: no run at fast_hot" in text and "Largest" not in text


def test_a_failed_noise_run_leaves_no_point():
    records = noise_records({"tt": (400, 30)})
    records[0]["status"] = "failed: signoff sim exit 1"
    assert sorted(dr.enc_fits(records)["tt"]["points"]) == [35.0, 50.0]


# --- pulses: baseline and window ----------------------------------------------------------------

def wave_file(folder, dip_v=0.150, t_peak=2.1e-6, base=1.0):
    """OUT at `base`, falling by dip_v in a sin^2 pulse peaking at t_peak (100 ns to the peak), 1 ns steps."""
    t = np.arange(0, 11e-6, 1e-9)
    x = (t - (t_peak - 100e-9)) / 100e-9
    v = base - dip_v * np.where((x > 0) & (x < 2), np.sin(np.pi * x / 2) ** 2, 0)
    path = folder / "out_wave.txt"
    path.write_text(" time v(out)\n" + "".join(f" {a:.10e} {b:.10e}\n" for a, b in zip(t, v)))
    return path


def test_pulse_known(tmp_path):
    t, v = dr.read_wave(wave_file(tmp_path))
    ts, vs = plots.pulse(t, v, 2e-6, (1.7e-6, 1.99e-6))
    assert np.min(vs) == pytest.approx(-0.150, abs=1e-9)                 # falls, by 150 mV
    assert ts[np.argmin(vs)] == pytest.approx(100e-9, abs=1e-12)          # 100 ns after the hit
    assert ts[0] == pytest.approx(-100e-9) and ts[-1] == pytest.approx(0.8e-6)


def test_pulse_baseline_is_the_window_mean(tmp_path):
    t = np.linspace(0, 4e-6, 4001)
    v = 1.0 + 0.1 * (t > 1.85e-6)                 # half the window at 1.0, half at 1.1
    assert plots.baseline(t, v, 1.7e-6, 2.0e-6) == pytest.approx(1.05, abs=1e-3)


def test_pulse_outside_the_wave_fails(tmp_path):
    t, v = dr.read_wave(wave_file(tmp_path))
    with pytest.raises(DataError):
        plots.pulse(t, v, 10.5e-6, (10.2e-6, 10.49e-6))


def test_wave_time_must_rise(tmp_path):
    path = wave_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        dr.read_wave(path)


# --- the plots from a runs.json -----------------------------------------------------------------

def datasheet(folder, status=None):
    """A build/datasheet folder with known data: func waves, the line sweep, ENC = 400 + 30 C."""
    data = folder / "data"
    data.mkdir(parents=True)
    runs = []
    for corner in CORNERS:
        wave = wave_file(data)
        for bench in ("func", "hi", "lo"):
            name = f"{bench}-{corner}-20p"
            target = data / f"{name}.txt"
            if bench == "func":
                wave.rename(target)
            else:
                shutil.copyfile(CASES / "sweep_line.txt", target)
            runs.append({"name": name, "bench": bench, "corner": corner, "cdet": "20p", "status": "ok",
                         "command": "case", "netlist": dr.NETLIST, "data": f"data/{name}.txt", "figures": {}})
        for cdet in dr.NOISE_CDETS:
            runs.append({"name": f"noise-{corner}-{cdet}", "bench": "noise", "corner": corner, "cdet": cdet,
                         "status": "ok", "command": "case", "netlist": dr.NETLIST,
                         "figures": {"enc_e": 400 + 30 * dr.cdet_pf(cdet)}})
    if status:
        for run in runs:
            if run["name"] in ("func-tt-20p", "hi-tt-20p"):
                run["status"] = status
    (folder / "runs.json").write_text(json.dumps({"corners": CORNERS, "enc_limit_e": 1500, "enc_limit_cdet": "20p",
                                                  "runs": runs}))
    return folder


def test_all_plots_drawn_small_with_metadata(tmp_path):
    folder = datasheet(tmp_path / "ds")
    assert plots.main(["all", "--data", str(folder), "--img", str(tmp_path / "img")]) == 0
    for name in ("pulse_shapes", "gain_inl", "enc"):
        path = tmp_path / "img" / f"{name}.png"
        assert plots.png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000
        assert b"Generated by doc/plots.py" in path.read_bytes()[:400]


@pytest.mark.parametrize("spoil", ["failed-run", "no-runs-json", "garbled-json", "missing-data", "garbled-data",
                                   "schematic-run"])
def test_bad_datasheet_draws_nothing(tmp_path, spoil):
    folder = datasheet(tmp_path / "ds", status="failed: signoff sim exit 1" if spoil == "failed-run" else None)
    if spoil == "no-runs-json":
        (folder / "runs.json").unlink()
    elif spoil == "garbled-json":
        (folder / "runs.json").write_text('{"corners": ["tt"], "runs": [')
    elif spoil == "missing-data":
        (folder / "data" / "hi-slow_cold-20p.txt").unlink()
        (folder / "data" / "func-fast_hot-20p.txt").unlink()
    elif spoil == "schematic-run":
        report = json.loads((folder / "runs.json").read_text())
        for run in report["runs"]:
            if run["corner"] == "slow_cold":
                run["netlist"] = "schematic"
        (folder / "runs.json").write_text(json.dumps(report))
    elif spoil == "garbled-data":
        (folder / "data" / "hi-fast_hot-20p.txt").write_text("charge_fc amp_mv\n12.5 x\n")
        (folder / "data" / "func-tt-20p.txt").write_text(" time v(out)\n 0 1.0\n")
    for what, png in (("pulses", "pulse_shapes"), ("gain-inl", "gain_inl")):
        assert plots.main([what, "--data", str(folder), "--img", str(tmp_path / "img")]) == 1
        assert not (tmp_path / "img" / f"{png}.png").exists()


def test_train_plot(tmp_path):
    assert plots.main(["train", str(CASES / "train_out.csv"), str(CASES / "train_hits.csv"),
                       "--run", "case run", "--img", str(tmp_path)]) == 0
    assert plots.png_size(tmp_path / "train.png") == (600, 400)


def test_train_reads_known_values():
    t, v, th, q = plots.read_train(CASES / "train_out.csv", CASES / "train_hits.csv")
    assert len(t) == 12 and v[3] == 0.9
    assert list(th) == [1.5e-7, 7.5e-7] and list(q) == [5e-14, 4e-14]


@pytest.mark.parametrize("out, hits", [("train_out.csv", "train_hits_garbled.csv"),
                                       ("train_out.csv", "train_hits_unordered.csv"),
                                       ("train_out_header.csv", "train_hits.csv"),
                                       ("train_out.csv", "no_such_file.csv")],
                         ids=["hits-garbled", "hits-unordered", "out-header", "hits-missing"])
def test_train_bad_input_draws_nothing(tmp_path, out, hits):
    assert plots.main(["train", str(CASES / out), str(CASES / hits), "--run", "case run", "--img", str(tmp_path)]) == 1
    assert not (tmp_path / "train.png").exists()


# --- the benches' data lines, on the stand-ins of tests/test_measures.py ------------------------

def test_sweep_inc_writes_its_points(tmp_path):
    """benches/sweep.inc's sweep_points.txt holds the 8 drawn amplitudes at k/8 of full scale."""
    run, q, amp = sweep(tmp_path, 3.0, {3: 6.0, 6: -2.0})
    assert_clean(run)
    got_q, got_amp = dr.read_points(tmp_path / "sweep_points.txt")
    assert got_q == pytest.approx(q, rel=1e-6)
    assert got_amp == pytest.approx(amp, rel=2e-5)
    assert "charge_fc" not in run.log                  # redirected, not printed as a figure


def test_func_writes_its_wave(tmp_path):
    """benches/func.sp's out_wave.txt: OUT against time, the 50 fC hit 150 mV deep at 3 mV/fC."""
    run = bench(tmp_path, "func", g_hi=3.0, g_lo=0.8)
    assert_clean(run)
    t, v = dr.read_wave(tmp_path / "out_wave.txt")
    assert t[-1] == pytest.approx(11e-6, rel=1e-6)
    ts, vs = plots.pulse(t, v, 2e-6, (1.7e-6, 1.99e-6))
    assert -np.min(vs) == pytest.approx(0.150, rel=2e-3)
    ts, vs = plots.pulse(t, v, 8e-6, (7.7e-6, 7.99e-6))
    assert -np.min(vs) == pytest.approx(0.160, rel=2e-3)
