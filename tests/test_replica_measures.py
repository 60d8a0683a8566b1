"""Tests of the replica and range-switching measurements: startup.sp's servo_err_mv and rangestep.sp's
jump and settling figures, on the stand-in channel of tests/cases/measures/channel_standin.inc (ideal
elements, no kit device), with signals whose answers are worked out here. The helpers are those of
tests/test_measures.py."""

import pytest

import test_measures as tm

# --- startup.sp: servo_err_mv, A - B over the 20 us before each hit -------------------------------

# B as a B-source of the stand-in core: far off (20 mV) until 150 us after each ramp's end, then the
# error of that run (tramp is 1 us in the first run and 100 us in the second), so a window read too
# early, or the other run's window, gives a wrong figure.
def servo_b(err1, err2):
    return (r"brb rep_b 0 v = 0\.47",
            f"brb rep_b 0 v = 0.47 - (time < {{tramp+150u}} ? 0.02 : ({{tramp}} < 10u ? {err1} : {err2}))")


@pytest.mark.parametrize("err1, err2", [(0.0004, -0.0007), (-0.0007, 0.0004)], ids=["pos-neg", "neg-pos"])
def test_startup_servo_error_known(tmp_path, err1, err2):
    run = tm.bench(tmp_path, "startup", servo_b(err1, err2), g_hi="{tramp < 10u ? 3.0 : 2.8}")
    tm.assert_clean(run)
    assert run.values("servo_err_mv") == pytest.approx([1000 * err1, 1000 * err2], abs=1e-6)
    assert run.values("gain_mv_fc") == pytest.approx([3.0, 2.8], rel=2e-4)


def test_startup_servo_error_doubled(tmp_path):
    run = tm.bench(tmp_path, "startup", servo_b(0.0008, -0.0014))
    tm.assert_clean(run)
    assert run.values("servo_err_mv") == pytest.approx([0.8, -1.4], abs=1e-6)


def test_startup_stuck_replica_fails_the_band(tmp_path):
    """B 20 mV under A through both windows (as when VG is held high): out of startup_state's band."""
    run = tm.bench(tmp_path, "startup", (r"brb rep_b 0 v = 0\.47", "brb rep_b 0 v = 0.45"))
    tm.assert_clean(run)
    assert run.values("servo_err_mv") == pytest.approx([20.0, 20.0], abs=1e-6)
    assert all(value > 1.0 for value in run.values("servo_err_mv"))


@pytest.mark.parametrize("standin", [(r"\bbrb rep_b\b", "brb rep_x"), (r"\bbra rep_a\b", "bra rep_x")],
                         ids=["no-b", "no-a"])
def test_startup_missing_servo_node_fails(tmp_path, standin):
    run = tm.bench(tmp_path, "startup", standin)
    tm.assert_fails(run, "servo_err_mv")


# --- rangestep.sp: jump and settling after each RANGE edge ---------------------------------------

def rangestep(tmp_path, extra, deck=None, **params):
    """benches/rangestep.sp on the stand-in channel (no hits), OUT plus the PWL `extra` (V, time in s)."""
    params = dict(tm.CHANNEL, **params)
    for k in range(8):
        params[f"t{k + 1}"] = k + 1
    text = (tm.ROOT / "benches/rangestep.sp").read_text()
    assert text.count(".include channel_tb.inc") == 1
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in extra)
    channel = (tm.CASES / "channel_standin.inc").read_text()
    channel = channel.replace("bout out 0 v = ", "bout out 0 v = v(xtra) + ") + f"\nvxtra xtra 0 pwl(0 0 {points})\n"
    if deck:
        text = text.replace(*deck)
    text = tm.absolute(tm.with_params(text.replace(".include channel_tb.inc", channel), params), tm.ROOT / "benches")
    return tm.ngspice(text, tmp_path)


FLAT = dict(base_hi=0.55, base_lo=0.55)
# Rise at 3 us: down to -40 mV at 3.101 us, back to 0 at 4.101 us, so within 3 mV of 0 from 4.026 us.
# Fall at 9 us: up to +20 mV at 9.201 us, down to +5 mV (the new rest) at 10.001 us, so within 3 mV of it
# (at most 8 mV) from 9.201 + 0.8 * 12 / 15 = 9.841 us.
KNOWN = [(3.001e-6, 0), (3.101e-6, -0.040), (4.101e-6, 0), (9.001e-6, 0), (9.201e-6, 0.020), (10.001e-6, 0.005)]


def test_rangestep_known(tmp_path):
    run = rangestep(tmp_path, KNOWN, **FLAT)
    tm.assert_clean(run)
    assert run.one("jump_rise_mv") == pytest.approx(-40.0, abs=0.01)
    assert run.one("jump_fall_mv") == pytest.approx(20.0, abs=0.01)
    assert run.one("settle_rise_us") == pytest.approx(1.026, abs=0.002)
    assert run.one("settle_fall_us") == pytest.approx(0.841, abs=0.002)


def test_rangestep_doubled(tmp_path):
    run = rangestep(tmp_path, [(t, 2 * v) for t, v in KNOWN], **FLAT)
    tm.assert_clean(run)
    assert run.one("jump_rise_mv") == pytest.approx(-80.0, abs=0.01)
    assert run.one("jump_fall_mv") == pytest.approx(40.0, abs=0.01)
    # rise: |80 (4.101 - t)| = 3 at 4.101 - 0.0375; fall: 40 - 30 (t - 9.201) / 0.8 = 13 at 9.201 + 0.72
    assert run.one("settle_rise_us") == pytest.approx(1.0635, abs=0.002)
    assert run.one("settle_fall_us") == pytest.approx(0.921, abs=0.002)


# Both sides in each window, in either order: the figure is the side farther from the rest, with its sign.
@pytest.mark.parametrize("first, second, rise, fall", [
    (0.010, -0.025, -25.0, -25.0),
    (-0.025, 0.010, -25.0, -25.0),
    (0.025, -0.010, 25.0, 25.0),
    (-0.010, 0.025, 25.0, 25.0),
], ids=["up-then-larger-down", "larger-down-then-up", "larger-up-then-down", "down-then-larger-up"])
def test_rangestep_takes_the_larger_side(tmp_path, first, second, rise, fall):
    shape = lambda t0: [(t0 + 1e-9, 0), (t0 + 100e-9, first), (t0 + 300e-9, second), (t0 + 500e-9, 0)]
    run = rangestep(tmp_path, shape(3e-6) + shape(9e-6), **FLAT)
    tm.assert_clean(run)
    assert run.one("jump_rise_mv") == pytest.approx(rise, abs=0.01)
    assert run.one("jump_fall_mv") == pytest.approx(fall, abs=0.01)
    # the last moment outside 3 mV is on the way back from `second` to 0 (200 ns long)
    back = 0.3 + 0.2 * (1 - 3e-3 / abs(second))
    assert run.one("settle_rise_us") == pytest.approx(back, abs=0.002)
    assert run.one("settle_fall_us") == pytest.approx(back, abs=0.002)


def test_rangestep_range_levels(tmp_path):
    """The ranges' own rest levels differ by 50 mV: a step that stays, read from the rest before each edge;
    OUT is at its new rest at once (the stand-in switches at 0.6 V on RANGE's pin), so each settles within 2 ns."""
    run = rangestep(tmp_path, [(1e-6, 0)], base_hi=0.55, base_lo=0.50)
    tm.assert_clean(run)
    assert run.one("jump_rise_mv") == pytest.approx(-50.0, abs=0.01)
    assert run.one("jump_fall_mv") == pytest.approx(50.0, abs=0.01)
    assert 0 <= run.one("settle_rise_us") < 0.002
    assert 0 <= run.one("settle_fall_us") < 0.002


def test_rangestep_quiet_reads_zero(tmp_path):
    run = rangestep(tmp_path, [(1e-6, 0)], **FLAT)
    tm.assert_clean(run)
    for name in ("jump_rise_mv", "jump_fall_mv", "settle_rise_us", "settle_fall_us"):
        assert run.one(name) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("deck, missing", [
    (("save v(out) v(rng)", "save v(outx) v(rng)"), ["jump_rise_mv"]),
    (("vrng rsrc 0 pwl", "vrngx rsrcx 0 pwl"), ["jump_rise_mv"]),
], ids=["no-out", "no-range-source"])
def test_rangestep_missing_input_fails(tmp_path, deck, missing):
    run = rangestep(tmp_path, KNOWN, deck=deck, **FLAT)
    tm.assert_fails(run, *missing)
