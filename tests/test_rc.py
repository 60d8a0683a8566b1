"""Tests of tools/rc_loop.py (the preamp loop's probe on a resistance extraction) and of the reading
and judging of tools/rc_compare.py, on small cases with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/rc"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import rc_compare  # noqa: E402
import rc_loop  # noqa: E402
from netlist import NetlistError  # noqa: E402


def two_pole(f):
    return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))


def test_base_net_drops_magics_suffix():
    assert rc_loop.base("IN__label2xt17") == "in"
    assert rc_loop.base("xpre_x__a_1068_n137196t118") == "xpre_x"
    assert rc_loop.base("vss") == "vss"


@pytest.mark.parametrize("swap", [False, True])
def test_split_moves_every_input_gate_and_nothing_else(swap):
    text = (CASES / "twopole_rc.spice").read_text()
    if swap:   # a piece with drain and source the other way round, as the extraction writes some
        text = text.replace("X1 xpre_x__a_1t1 IN__label2xt17 VSS__label1xt1", "X1 VSS__label1xt1 IN__label2xt17 xpre_x__a_1t1")
        assert "X1 VSS__label1xt1" in text
    text = rc_loop.split_rc(text, "csa_core", rc_loop.INPUT, 2, "in")
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line.strip() and not line.startswith("*")}
    for name in ("X0", "X1", "X2"):
        assert lines[name][2] == "probe_r"
    assert lines["X3"][2] == "IN__label2xt3"          # gate on IN, drain on PA: not the input device
    assert lines["vprobe"][1:3] == ["IN__label2xt17", "probe_r"]   # L: the gate node, R: the gates
    assert lines["iprobe"][1:3] == ["0", "probe_r"]
    assert text.count("probe_r") == 5


def test_known_loop_through_the_rc_pieces(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "split", rc_loop.split_rc)
    deck = (CASES / "twopole_rc.spice").read_text()
    f, vr, ib = loop.probe_run(deck, "csa_core", rc_loop.INPUT, 2, "in", tmp_path, "rc")
    t = loop.loop_gain(vr, ib)
    assert np.allclose(t, two_pole(f), rtol=1e-3, atol=1e-6)
    pm, ugf, _ = loop.margins(f, t)
    # the exact crossover by bisection, as in tests/test_loop.py; the margin within a degree
    lo, hi = 10.0, 1e10
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid)) > 1 else (lo, mid)
    assert abs(pm - (180 + np.degrees(np.angle(two_pole(lo))))) < 1
    assert abs(ugf / lo - 1) < 0.03


@pytest.mark.parametrize("case, args, why", [
    ("gates_split.spice", (rc_loop.INPUT, 2, "in"), "on 2 nodes"),
    ("twopole_rc.spice", (("xpre_y", "in", "vss"), 2, "in"), "no MOS"),
    ("twopole_rc.spice", (rc_loop.INPUT, 1, "xpre_x"), "only a break at a MOS gate"),
])
def test_split_refuses(case, args, why):
    with pytest.raises(NetlistError, match=why):
        rc_loop.split_rc((CASES / case).read_text(), "csa_core", *args)


def test_split_refuses_a_garbled_netlist():
    text = (CASES / "twopole_rc.spice").read_text().replace(".ends csa_core\n", "")
    with pytest.raises(NetlistError, match="garbled"):
        rc_loop.split_rc(text, "csa_core", rc_loop.INPUT, 2, "in")


def test_figures_read_both_ends_of_a_name_printed_twice():
    got = rc_compare.figures((CASES / "sim_func.log").read_text(), "func", "tt", "20p")
    assert got["peak_mv"] == [148.2, 149.6]
    assert got["vg_headroom_v"] == [0.381]


@pytest.mark.parametrize("case, why", [("sim_garbled.log", "not a number"), ("sim_none.log", "0 result lines")])
def test_figures_refuse_a_garbled_or_missing_line(case, why):
    with pytest.raises(rc_compare.CompareError, match=why):
        rc_compare.figures((CASES / case).read_text(), "func", "tt", "20p")


def test_figures_of_another_corner_are_not_taken():
    with pytest.raises(rc_compare.CompareError, match="0 result lines"):
        rc_compare.figures((CASES / "sim_func.log").read_text(), "func", "slow_cold", "20p")


@pytest.mark.parametrize("value, bound, want", [
    (150.0, (127.5, 172.5), 22.5),      # nearer the top
    (130.0, (127.5, 172.5), 2.5),       # nearer the bottom (the other order)
    (75.0, (55, None), 20.0),
    (900.0, (None, 1500), 600.0),
    (1600.0, (None, 1500), -100.0),     # outside: negative
])
def test_margin_to_the_nearer_limit(value, bound, want):
    assert rc_compare.margin(value, bound) == pytest.approx(want)


def test_limits_take_the_binding_rows_not_the_stretch():
    bound = rc_compare.limits()
    assert bound["noise.enc_e"] == (None, 1500)
    assert bound["func.peak_mv"] == (127.5, 172.5)
    assert bound["loop.pm_low_deg"] == (55, None)
