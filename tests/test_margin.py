"""Tests of benches/margin.py: which devices it checks, and the margins it reads, on known inputs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import margin  # noqa: E402
import netlist  # noqa: E402

# A channel in miniature: a flat core with a unit (gate on VG), a switch (gate on the range line), a
# diode and two amplifying devices; an op-amp used twice; the bias block's start-up device.
CHANNEL = """* miniature
.subckt csa_core VDD VSS IN PA VG
XM1_xpre xpre_x IN VSS VSS sg13_lv_nmos w=10u l=0.13u
XMC_xpre PA xpre_vbc xpre_x VDD sg13_lv_pmos w=10u l=0.5u
XMF0a_xfb PA VG IN VSS sg13_lv_nmos w=2u l=10u
XSA1_xfb xfb_b1 xfb_r PA VSS sg13_lv_nmos w=40u l=0.13u
XMO3N_xfb xfb_von xfb_vonb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMEN_xrep VDD xrep_vbpr xrep_s2 VDD sg13_lv_pmos w=10u l=1u
XMSD_xpre VBN VBN VSS VSS sg13_lv_nmos w=80u l=2u
XMSD2_xpre VSS VBN2 VBN2 VSS sg13_lv_nmos w=80u l=2u
.ends csa_core
.subckt opamp VDD VSS INP INN OUT
XM6 OUT INN VSS VSS sg13_lv_nmos w=8u l=0.13u
.ends opamp
.subckt shaper VDD VSS A B
X1 VDD VSS A B n1 opamp
X2 VDD VSS n1 B n2 opamp
.ends shaper
.subckt bias VDD VSS p
XMS1 p s n1 VSS sg13_lv_nmos w=4u l=1u
XMN1 n1 n1 VSS VSS sg13_lv_nmos w=20u l=2u
XMN2 n2 n1 nr VSS sg13_lv_nmos w=80u l=2u
.ends bias
.subckt channel VDD VSS IN
Xcore VDD VSS IN PA VG csa_core
Xsh VDD VSS PA IN shaper
Xbias VDD VSS p bias
.ends channel
xdut vdd 0 in channel
"""


def test_it_checks_the_amplifying_devices_and_leaves_out_the_rest():
    found = {(path, name): sub for path, name, sub, _, _ in margin.saturated_devices(CHANNEL)}
    assert found == {
        ("xdut.xcore", "xm1_xpre"): "csa_core",
        ("xdut.xcore", "xmc_xpre"): "csa_core",
        ("xdut.xsh.x1", "xm6"): "opamp x1",
        ("xdut.xsh.x2", "xm6"): "opamp x2",
        ("xdut.xbias", "xmn2"): "bias",
    }


def test_margins_take_the_rest_sample_and_the_least_through_the_pulse():
    time = np.array([0.0, 1.0, 1.85, 1.9, 1.95, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 3.0]) * 1e-6
    n = len(time)
    # device a: vds 0.30 V, vdss 0.10 V, dips to 0.05 V at 2.4 us; device b (a PMOS, negative values):
    # |vds| 0.25 V, |vdss| 0.20 V at rest, rising to 0.26 V at 2.8 us; before the rest point a
    # larger dip that must not count.
    vds_a = np.full(n, 0.30); vds_a[time == 2.4e-6] = 0.05; vds_a[1] = -5.0
    vdss_a = np.full(n, 0.10)
    vds_b = np.full(n, -0.25)
    vdss_b = np.full(n, -0.20); vdss_b[time == 2.8e-6] = -0.26
    values = np.stack([vds_a, vdss_a, vds_b, vdss_b], axis=1)
    rest, least = margin.margins(time, values)
    assert np.allclose(rest, [200.0, 50.0]) and np.allclose(least, [-50.0, -10.0])
    # the same devices in the other order give the same answers in the other order
    rest, least = margin.margins(time, values[:, [2, 3, 0, 1]])
    assert np.allclose(rest, [50.0, 200.0]) and np.allclose(least, [-10.0, -50.0])


def test_margins_refuse_what_they_cannot_read():
    time = np.linspace(0, 3e-6, 31)
    with pytest.raises(margin.MarginError, match="pairs"):
        margin.margins(time, np.ones((31, 3)))
    with pytest.raises(margin.MarginError, match="before the rest point"):
        margin.margins(time[time > 1.95e-6], np.ones((int((time > 1.95e-6).sum()), 2)))
    with pytest.raises(margin.MarginError, match="points in the pulse window"):
        margin.margins(time[time < 2.05e-6], np.ones((int((time < 2.05e-6).sum()), 2)))


def test_a_garbled_or_short_table_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time a b\n" + "\n".join(f"{k * 1e-7} 0.3 0.1" for k in range(30)) + "\n")
    time, values = margin.read_table(good, 2)
    assert values.shape == (30, 2) and time[-1] == pytest.approx(29e-7)
    with pytest.raises(margin.MarginError):
        margin.read_table(good, 4)
    bad = tmp_path / "bad.txt"
    bad.write_text("time a b\n" + "\n".join(f"{k * 1e-7} 0.3 nan" for k in range(30)) + "\n")
    with pytest.raises(margin.MarginError):
        margin.read_table(bad, 2)
    with pytest.raises(OSError):
        margin.read_table(tmp_path / "missing.txt", 2)


def test_a_table_with_words_in_it_fails(tmp_path):
    bad = tmp_path / "words.txt"
    bad.write_text("time a b\n0 0.3 0.1\n1e-7 0.3 oops\n")
    with pytest.raises(margin.MarginError):
        margin.read_table(bad, 2)
