"""Tests of benches/loop.py and benches/netlist.py: the flat core, the split, and Tian's double
injection on loops whose answer is known."""

import os
import re
import tomllib
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/loop"
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import netlist  # noqa: E402

ROWS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff/groupstrip.toml").read_text())["spec"]}

SMALL = """* small netlist
.subckt amp vdd vss inp out
XM1 d inp vss vss sg13_lv_nmos w=2u
+ l=0.13u ng=1
XM2 d d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
R1 d out 1k
.ends amp
.subckt other a b
XM1 a b b b sg13_lv_nmos w=1u l=1u
.ends
x1 vdd 0 in out amp
x2 in out other
"""


def exact(t_of_f):
    """Crossover (Hz) and phase margin (deg) of a known T(f) with one crossing, by bisection in log f."""
    lo, hi = 1.0, 10.0
    while abs(t_of_f(hi)) > 1:
        lo, hi = hi, hi * 10
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t_of_f(mid)) > 1 else (lo, mid)
    return lo, 180 + np.degrees(np.angle(t_of_f(lo)))


def one_pole(f):
    return 1000 / (1 + 1j * f / 1e3)


def two_pole(f):
    return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))


def loaded(f):
    zi = 10e3 / (1 + 2j * np.pi * f * 10e3 * 31.83099e-9)
    return 1000 * zi / (zi + 10e3) / (1 + 2j * np.pi * f * 1e3 * 159.1549e-12)


def run(tmp_path, case, subckt, element, terminal, net, a0=None):
    deck = (CASES / f"{case}.spice").read_text()
    if a0 is not None:
        deck = deck.replace(".param a0=1000", f".param a0={a0}")
    return loop.probe_run(deck, subckt, element, terminal, net, tmp_path, case)


# --- the split on its own -------------------------------------------------------------------------

def test_split_moves_one_terminal_and_adds_the_probe():
    lines = loop.split(SMALL, "amp", "XM1", 2, "inp").split("\n")
    amp = lines[lines.index(".subckt amp vdd vss inp out"):lines.index(".ends amp") + 1]
    assert amp[1] == "XM1 d probe_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1"
    assert amp[2:4] == ["vprobe inp probe_r dc 0 ac 1", "iprobe 0 probe_r dc 0 ac 0"]
    assert "XM1 a b b b sg13_lv_nmos w=1u l=1u" in lines      # the other subcircuit's XM1 untouched
    assert sum("probe" in line for line in lines) == 3


def test_split_of_an_instance_node_and_its_path():
    nested = SMALL.replace("x2 in out other", "xtop in out wrap\n.subckt wrap p q\nx5 p q other\n.ends")
    text = loop.split(nested, "wrap", "x5", 2, "q")
    assert "x5 p probe_r other" in text
    assert loop.instance_path(loop.cards(text), "wrap") == "xtop"
    assert loop.instance_path(loop.cards(text), "other") == "xtop.x5"


@pytest.mark.parametrize("subckt, element, terminal, net, why", [
    ("amp", "XM7", 2, "inp", "0 elements named XM7"),
    ("amp", "XM1", 2, "d", "not on net d"),
    ("amp", "XM1", 9, "inp", "not on net inp"),
    ("nosuch", "XM1", 2, "inp", "no subcircuit nosuch"),
])
def test_split_refuses_what_is_not_there(subckt, element, terminal, net, why):
    with pytest.raises(loop.LoopError, match=why):
        loop.split(SMALL, subckt, element, terminal, net)


def test_split_refuses_a_garbled_netlist():
    with pytest.raises(loop.LoopError, match="without .ends"):
        loop.split(SMALL.replace(".ends amp", ""), "amp", "XM1", 2, "inp")
    with pytest.raises(loop.LoopError, match="other has no .ends"):
        loop.split(SMALL.replace(".ends\n", ""), "amp", "XM1", 2, "inp")
    with pytest.raises(loop.LoopError, match="without .subckt"):
        loop.split(SMALL.replace(".subckt other a b", ""), "amp", "XM1", 2, "inp")


def test_a_probe_needs_exactly_one_instance():
    twice = SMALL + "x3 vdd 0 in2 out2 amp\n"
    with pytest.raises(loop.LoopError, match="instantiated 2 times"):
        loop.instance_path(loop.cards(twice), "amp")


# --- known answers ----------------------------------------------------------------------------------

@pytest.mark.parametrize("case, subckt, element, terminal, net, answer", [
    ("onepole", "onepole", "E1", 4, "out", one_pole),
    ("twopole", "twopole", "E1", 4, "out", two_pole),
    ("loaded", "loaded", "x1", 1, "n", loaded),
])
def test_known_loops(tmp_path, case, subckt, element, terminal, net, answer):
    f, vr, ib = run(tmp_path, case, subckt, element, terminal, net)
    pm, ugf, _ = loop.margins(f, loop.loop_gain(vr, ib))
    want_ugf, want_pm = exact(answer)
    assert abs(pm - want_pm) < 1
    assert abs(ugf / want_ugf - 1) < 0.03
    if case == "onepole":
        assert abs(pm - 90) < 1 and abs(ugf / 1e6 - 1) < 0.03
    # the whole curve, not only the crossover
    t = loop.loop_gain(vr, ib)
    assert np.allclose(t, answer(f), rtol=1e-3, atol=1e-6)


def test_loaded_break_needs_both_injections(tmp_path):
    """Where the probe sees an impedance on each side, the voltage injection alone (the wire broken
    and driven, the input's load left on it) is far off; the double injection is not."""
    f, vr, ib = run(tmp_path, "loaded", "loaded", "x1", 1, "n")
    want_ugf, want_pm = exact(loaded)
    tv = -(vr + 1) / vr
    try:
        pm, ugf, _ = loop.margins(f, tv)
        assert abs(pm - want_pm) > 5 or abs(ugf / want_ugf - 1) > 0.2
    except loop.LoopError:
        pass
    assert not np.allclose(tv, loaded(f), rtol=0.03)


@pytest.mark.parametrize("case, subckt, element, terminal, net", [
    ("twopole", "twopole", "R2", 2, "out"),   # the probe turned round: R side is the driver
    ("loaded", "loaded", "x1", 2, "n"),
])
def test_probe_turned_round_is_detected(tmp_path, case, subckt, element, terminal, net):
    f, vr, ib = run(tmp_path, case, subckt, element, terminal, net)
    with pytest.raises(loop.LoopError):
        loop.margins(f, loop.loop_gain(vr, ib))


@pytest.mark.parametrize("case, subckt, element, terminal, net", [
    ("onepole", "onepole", "E1", 4, "out"),
    ("loaded", "loaded", "x1", 1, "n"),
])
def test_positive_feedback_is_detected(tmp_path, case, subckt, element, terminal, net):
    f, vr, ib = run(tmp_path, case, subckt, element, terminal, net, a0=-1000)
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.margins(f, loop.loop_gain(vr, ib))


def test_swapped_sign_of_t_is_detected(tmp_path):
    f, vr, ib = run(tmp_path, "onepole", "onepole", "E1", 4, "out")
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.margins(f, -loop.loop_gain(vr, ib))


def test_margins_refuse_no_or_many_crossings():
    f = np.logspace(1, 10, 181)
    with pytest.raises(loop.LoopError, match="no loop gain"):
        loop.margins(f, 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(loop.LoopError, match="crosses 1 0 times"):
        loop.margins(f, 1e12 / (1 + 1j * f / 1e3))
    resonant = 10 / (1 + 1j * f / 1e3) * (1 + 1e3 / (1 + 1j * (f / 1e6 - 1e6 / f) * 50))
    with pytest.raises(loop.LoopError, match="crosses 1 3 times"):
        loop.margins(f, resonant)


def test_gain_margin_of_three_poles():
    f = np.logspace(1, 10, 181)
    pm, ugf, gm = loop.margins(f, 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e7) ** 2))
    # phase -180 where the two 10 MHz poles add 90 deg: f = 10 MHz; |T| there = 1e3 * 1e3/1e7 / 2 = 0.05
    assert abs(gm - 26.02) < 0.1 and 0 < pm < 90


def test_phase_that_turns_a_circle_below_the_crossover():
    """A feedback path with a resonance (a band-pass of gain -3 at 10 kHz) turns T's phase a whole
    circle while |T| > 1; the margins are read from the phase at the crossover, not 360 deg off."""
    f = np.logspace(1, 10, 361)

    def resonant(f):
        x = f / 1e4
        return 1 - 3 / (1 + 2j * (x - 1 / x))

    def answer(f):
        return 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e7) ** 2) * resonant(f)

    phase = np.degrees(np.unwrap(np.angle(answer(f))))
    want_ugf, want_pm = exact(answer)
    assert abs(np.interp(np.log10(want_ugf), np.log10(f), phase) - (want_pm - 180)) > 300
    pm, ugf, gm = loop.margins(f, answer(f))
    assert abs(pm - want_pm) < 1 and 75 < pm < 85
    assert abs(ugf / want_ugf - 1) < 0.03
    assert abs(gm - 26.02) < 0.1


def test_a_loop_past_minus_180_at_its_crossover_reads_a_negative_margin():
    """Three poles at 1 MHz and a gain of 11.05 cross |T| = 1 near 2 MHz with the phase at -190 deg:
    the margin is -10 deg, not the 350 deg that the same point reads 360 deg round."""
    f = np.logspace(1, 10, 361)
    pm, ugf, gm = loop.margins(f, 11.05 / (1 + 1j * f / 1e6) ** 3)
    assert abs(pm + 10) < 1
    assert abs(ugf / 1.99e6 - 1) < 0.03
    assert gm is None


# --- the script as signoff runs it ----------------------------------------------------------------

@pytest.mark.parametrize("netlist, why", [
    ("missing.spice", "No such file"),
    ("leaves_garbled.spice", "garbled netlist"),
    ("leaves_no_input_device.spice", "0 elements named MOS with drain, gate, source on xpre_x, in, vss in subcircuit csa_core"),
])
def test_script_stops_on_a_bad_netlist(tmp_path, netlist, why):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CDET="50p", SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert why in done.stderr
    assert "pm_high_deg" not in done.stdout


# --- the flat core: devices found by their nets, as after extraction ---------------------------------

NESTED = """* a core of two leaves, one of them nested
.subckt leaf a b vss
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1
R1 a inner 1k
C1 inner vss 1p
.ends leaf
.subckt pair p q vss
x1 p q vss leaf
x2 q p vss leaf
.ends pair
.subckt csa_core IN PA VSS
Xpre IN PA VSS pair
XMW PA IN VSS VSS sg13_lv_nmos w=1u
+ l=1u ng=1
.ends csa_core
xcore in pa 0 csa_core
"""


def test_flatten_names_nets_and_elements_as_the_extraction_does():
    flat = netlist.flatten(NESTED, "csa_core")
    core = flat[flat.index(".subckt csa_core"):flat.index(".ends csa_core")].split("\n")
    body = [line for line in core[1:] if line.strip()]
    assert body == [
        "XM1_xpre_x1 IN PA VSS VSS sg13_lv_nmos w=2u l=1u ng=1",
        "R1_xpre_x1 IN xpre_x1_inner 1k",
        "C1_xpre_x1 xpre_x1_inner VSS 1p",
        "XM1_xpre_x2 PA IN VSS VSS sg13_lv_nmos w=2u l=1u ng=1",
        "R1_xpre_x2 PA xpre_x2_inner 1k",
        "C1_xpre_x2 xpre_x2_inner VSS 1p",
        "XMW PA IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1",
    ]
    assert ".subckt leaf a b vss" in flat       # the leaves stay, unused
    assert netlist.flatten(flat, "csa_core").count("XM1_xpre_x1") == 1   # flat stays flat


def test_devices_by_nets_find_every_parallel_piece_and_only_those():
    flat = netlist.flatten(NESTED, "csa_core")
    lines = netlist.cards(flat)
    found = [lines[n].split()[0] for n in netlist.devices(flat, "csa_core", ("PA", "IN", "VSS"))]
    assert found == ["XM1_xpre_x2", "XMW"]
    found = [lines[n].split()[0] for n in netlist.devices(flat, "csa_core", ("in", "pa", "vss"))]
    assert found == ["XM1_xpre_x1"]
    assert netlist.devices(flat, "csa_core", ("IN", "IN", "VSS")) == []
    # drain and source either way round, as an extraction writes them; the gate must be the gate
    found = [lines[n].split()[0] for n in netlist.devices(flat, "csa_core", ("VSS", "IN", "PA"))]
    assert found == ["XM1_xpre_x2", "XMW"]
    found = [lines[n].split()[0] for n in netlist.devices(flat, "csa_core", ("VSS", "PA", "IN"))]
    assert found == ["XM1_xpre_x1"]                            # gate PA: only x1's device
    assert netlist.devices(flat, "csa_core", ("PA", "VSS", "IN")) == []
    text = loop.split(flat, "csa_core", ("PA", "IN", "VSS"), 2, "IN")
    assert "XM1_xpre_x2 PA probe_r VSS VSS" in text and "XMW PA probe_r VSS VSS" in text
    assert "XM1_xpre_x1 IN PA VSS" in text and text.count("vprobe IN probe_r") == 1
    with pytest.raises(loop.LoopError, match="0 elements named MOS"):
        loop.split(flat, "csa_core", ("IN", "IN", "VSS"), 2, "IN")
    with pytest.raises(loop.LoopError, match="not on net PA"):
        loop.split(flat, "csa_core", ("PA", "IN", "VSS"), 2, "PA")


def test_flatten_refuses_a_wrong_instance():
    with pytest.raises(netlist.NetlistError, match="2 nodes for the 3 ports"):
        netlist.flatten(NESTED.replace("x2 q p vss leaf", "x2 q p leaf"), "csa_core")
    with pytest.raises(netlist.NetlistError, match="no subcircuit csa_core"):
        netlist.flatten(NESTED.replace("csa_core", "core"), "csa_core")


def test_channel_deck_takes_a_drawn_core_from_the_netlist_alone(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CDET", "50p")
    monkeypatch.chdir(ROOT)
    drawn = ".subckt csa_core VDD VSS IN PA SVG VREF RANGE ISNK_PA ISRC_PA ISNK_REP\nXM0 x IN VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
    deck = netlist.channel_deck(0, netlist_text=drawn)
    assert deck.lower().count(".subckt csa_core") == 1 and "Xpre" not in deck
    leaves = (CASES / "leaves_standin.spice").read_text()
    deck = netlist.channel_deck(1, netlist_text=leaves)
    assert deck.lower().count(".subckt csa_core") == 1 and "XM1_xpre IN" not in deck
    assert "XM1_xpre xpre_x IN VSS VSS" in deck and "vrng rsrc 0 {vdd}" in deck
    assert re.search(r"(?m)^\.option method=gear\b", deck) and "method=trap" not in deck


# --- the least loop gain (finding R11): a loop of gain 1.3 has a phase margin, and must fail ----------

def test_a_loop_of_gain_1_3_passes_its_margin_and_fails_its_least_gain(tmp_path):
    f, vr, ib = run(tmp_path, "onepole", "onepole", "E1", 4, "out", a0=1.3)
    t = loop.loop_gain(vr, ib)
    pm, ugf, _ = loop.margins(f, t)          # T = 1.3 / (1 + j f/1 kHz): crosses 1 at 831 Hz
    assert abs(ugf / 830.7 - 1) < 0.03 and abs(pm - 140.3) < 1
    gain = loop.low_frequency_gain_db(t)
    assert abs(gain - 20 * np.log10(1.3)) < 0.05
    for name in ("loop.lf_vg_db", "loop.lf_vref_db", "loop.lf_stage1_db", "loop.lf_biquad_db"):
        assert gain < ROWS[name]["min"], name


def test_least_gain_is_read_at_the_lowest_frequency_not_the_highest():
    f = np.logspace(1, 10, 181)
    assert abs(loop.low_frequency_gain_db(1e3 / (1 + 1j * f / 1e3)) - 60) < 0.01
    assert abs(loop.gain_at(f, 1e3 / (1 + 1j * f / 1e3), 1e3) - (60 - 3.01)) < 0.05
    with pytest.raises(loop.LoopError, match="outside the sweep"):
        loop.gain_at(f, 1e3 / (1 + 1j * f / 1e3), 1.0)
