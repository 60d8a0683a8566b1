"""Tests of the layout script layout/csa_core.py on small netlists (tests/cases/layout/).

unit.spice holds one of each group: a cap-array unit (Xfb_XCF0, with the dummy ring round it), a
five-device FET unit (Xfb_XMF0a..e, one strip of shared diffusion), a cap over MIM.g's 5625 um2
(split in two parallel units), a bent and a straight rppd, and PMOS in two wells. The GDS is read
back by tests/cases/layout/inspect.py, which lists the top cell's texts and PCell instances; the
answers below are counted from the netlist and the script's tables by hand. narrow.spice holds MOS
fingers of 0.15 to 0.5 um and a dummy switch (its Metal1 and Metal2 read back by metals.py), and
fold.spice MOS wider than a row (folded into pieces); input.spice the input row alone, whose input device
is strapped (the port labels of IN and VSS on its straps, read back by labels.py), and input_plain.spice
the same under another device name (not strapped). The feedback array's six cells and the
replica's five units, written by the test itself, are drawn to check the centroids that the script
prints (one point for every group, F0's) against the GDS read back. A netlist that the
script cannot draw must stop it with a non-zero exit and no GDS. klayout runs from the PATH with
the kit's KLAYOUT_PATH; a missing klayout or kit fails these tests. The judge of the kit's antenna
deck (layout/antenna_check.py, make antenna) is tested on reports written here in the deck's form.
The finder of nets with no DC path (layout/dc_paths.py) is tested on dc_floating.spice (six floating
nets, named in its comments) and dc_clean.spice (the same nets, each held), then run on the
extraction of the drawn core (signoff extract, remade here when older than the GDS).
"""

import collections
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/layout"
ENV = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")


def draw(netlist, gds, top="unit"):
    return subprocess.run(["klayout", "-zz", "-r", "layout/csa_core.py", "-rd", f"netlist={netlist}", "-rd", f"top={top}",
                           "-rd", f"gds={gds}"], cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "unit.gds"
    run = draw(CASES / "unit.spice", gds)
    assert run.returncode == 0, run.stdout + run.stderr
    seen = subprocess.run(["klayout", "-zz", "-r", str(CASES / "inspect.py"), "-rd", f"gds={gds}", "-rd", "top=unit"],
                          cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=300)
    assert seen.returncode == 0, seen.stderr
    return collections.Counter(seen.stdout.splitlines())


def test_port_labels(unit):
    # one Metal4 text (50/25) for each port of the subcircuit, and no other text in the top cell
    assert sorted(line for line in unit if line.startswith("text")) == \
        sorted(f"text {p} 50/25" for p in ("VDD", "VSS", "IN", "PA", "VG"))
    assert all(unit[line] == 1 for line in unit if line.startswith("text"))


def test_groups(unit):
    # cap array: 3 x 3 block plus dummy ring = 5 x 5 units of 36.46 um, one of them the real XCF0
    assert unit["inst cmim l=36.4600u w=36.4600u"] == 25
    # XCFR, 81.5 um square = 6642 um2 > 5625 um2: two units of sqrt(6642 / 2) = 57.63 um
    assert unit["inst cmim l=57.6300u w=57.6300u"] == 2
    # the FET unit: five single-finger 2u/10u PCells; the other MOS one PCell each with its ng
    assert unit["inst nmos l=10u ng=1 w=2u"] == 5
    assert unit["inst pmos l=0.5u ng=4 w=40u"] == 1
    assert unit["inst pmos l=0.3u ng=2 w=8u"] == 1
    assert unit["inst nmos l=0.13u ng=1 w=1u"] == 1


def test_resistors(unit):
    # 92 um stays straight; 288 um is bent into 4 segments (b = 3), each l = (288 - 3 (2 x 0.506 / 1.85
    # + 0.18)) / 4 = 71.455 um, so that the model's leff is the schematic's 288 um
    assert unit["inst rppd b=0 l=92.000u w=1u"] == 1
    assert unit["inst rppd b=3 l=71.455u w=0.5u"] == 1


def test_wells(unit):
    # two PMOS rows (bodies VDD and VG), each ringed by four ntap1 strips; NMOS rows by ptap1
    assert sum(n for line, n in unit.items() if line.startswith("inst ntap1")) == 8
    assert sum(n for line, n in unit.items() if line.startswith("inst ptap1")) == 8


def test_narrow_fingers(tmp_path):
    # Fingers of 0.15 to 0.5 um keep their source and drain bars apart (the bars sit as on a 1 um
    # finger, the strips carried up on Metal1): 4 MOS x 3 + 2 tap rings = 14 Metal2 islands (a source
    # bar on its drain bar leaves 11 or fewer), no Metal1 island under 0.09 um2, no Metal2 space under 0.21 um
    gds = tmp_path / "narrow.gds"
    run = draw(CASES / "narrow.spice", gds, top="narrow")
    assert run.returncode == 0, run.stdout + run.stderr
    seen = subprocess.run(["klayout", "-zz", "-r", str(CASES / "metals.py"), "-rd", f"gds={gds}", "-rd", "top=narrow"],
                          cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=300)
    assert seen.returncode == 0, seen.stderr
    assert seen.stdout.split() == ["metal2_islands", "14", "metal1_small", "0", "metal2_space", "0"], seen.stdout


def test_fold(tmp_path):
    # A MOS wider than a 300 um row is drawn as parallel pieces of whole fingers, shared out evenly:
    # 240 fingers as 120 + 120, 241 as 121 + 120; a 10-finger device stays one PCell
    gds = tmp_path / "fold.gds"
    run = draw(CASES / "fold.spice", gds, top="fold")
    assert run.returncode == 0, run.stdout + run.stderr
    seen = subprocess.run(["klayout", "-zz", "-r", str(CASES / "inspect.py"), "-rd", f"gds={gds}", "-rd", "top=fold"],
                          cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=300)
    assert seen.returncode == 0, seen.stderr
    mos = collections.Counter(line for line in seen.stdout.splitlines() if line.startswith("inst nmos"))
    assert mos == {"inst nmos l=2u ng=120 w=1200u": 3, "inst nmos l=2u ng=121 w=1210u": 1, "inst nmos l=2u ng=10 w=100u": 1}


def labels(gds, top):
    seen = subprocess.run(["klayout", "-zz", "-r", str(CASES / "labels.py"), "-rd", f"gds={gds}", "-rd", f"top={top}"],
                          cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=300)
    assert seen.returncode == 0, seen.stderr
    found = {}
    for line in seen.stdout.splitlines():
        w = line.split()
        assert w[0] == "label" and w[2::2] == ["via3", "topmetal2", "topvia2"], line
        found[w[1]] = tuple(int(v) for v in w[3::2])
    return found


def test_input_strap(tmp_path):
    # The input device Xpre_XM1 strapped: IN's label on the gate strap's Metal4 pad, which a 10 x 4
    # array of Via3 joins to the strap's Metal3 (the pad 4.95 x 1.85 um under the left dummy finger, at
    # a 0.48 um pitch), and VSS's under the source plate's TopMetal2, with its TopVia2 array
    gds = tmp_path / "input.gds"
    run = draw(CASES / "input.spice", gds, top="inrow")
    assert run.returncode == 0, run.stdout + run.stderr
    found = labels(gds, "inrow")
    assert found["IN"][0] == 40, found
    assert found["VSS"][1] == 1 and found["VSS"][2] >= 20, found
    # the same device under another name is not found: drawn in a general row, IN's label at its
    # column's top, on the 3 x 3 Via3 where its 1.5 um track meets its 1.5 um column, VSS's on the
    # column's own TopMetal2 strap (2 x 2 TopVia2 in the stack at each end: 8)
    gds = tmp_path / "plain.gds"
    run = draw(CASES / "input_plain.spice", gds, top="inrow")
    assert run.returncode == 0, run.stdout + run.stderr
    note = next(line for line in run.stdout.splitlines() if "not drawn in their groups" in line)
    assert " Xpre_XM1 " in note, note
    found = labels(gds, "inrow")
    assert found["IN"][0] == 9 and found["VSS"][2] == 8, found


# The feedback array and the FET units with the core's instance names: six cells (F0..F3 between IN
# and PA or Bk, P0 and P1 between PA and SVG) and the replica's five units, written here.
def unit_lines(name, a, gate, b):
    nets = [a] + [f"{name.lower()}_{i}" for i in range(1, 5)] + [b]
    return [f"X{name}{c} {nets[i]} {gate} {nets[i + 1]} VSS sg13_lv_nmos w=2u l=10u ng=1 m=1" for i, c in enumerate("abcde")]


def array_netlist(leave_out=()):
    fb = [".subckt fbarray VSS IN PA SVG VG"]
    for k in range(4):
        plate = "PA" if k == 0 else f"B{k}"
        fb += [f"XCF{k} IN {plate} cap_cmim w=36.46e-6 l=36.46e-6 m=1"] + unit_lines(f"MF{k}", "PA", "VG", "IN" if k == 0 else f"n{k}")
    for k in range(2):
        fb += [f"XCP{k} SVG PA cap_cmim w=36.46e-6 l=36.46e-6 m=1"] + unit_lines(f"MP{k}", "PA", "VG", "SVG")
    rep = [".subckt replica VSS VREF VG B"] + sum((unit_lines(f"U{k}", "B", "VG", "VREF") for k in range(5)), [])
    fb = [line for line in fb if not any(line.startswith(f"X{n}") for n in leave_out)]
    return "\n".join(fb + [".ends"] + rep + [".ends", ".subckt array VSS IN PA SVG VREF VG B",
                                             "Xfb VSS IN PA SVG VG fbarray", "Xrep VSS VREF VG B replica", ".ends"]) + "\n"


def centroids(text):
    """{(block, group): (x, y)} from the script's 'layout: centroid BLOCK GROUP x X y Y' lines."""
    found = {}
    for line in text.splitlines():
        w = line.split()
        if w[:2] == ["layout:", "centroid"]:
            assert w[4] == "x" and w[6] == "y", line
            found[(w[2], w[3])] = (float(w[5]), float(w[7]))
    return found


def test_common_centroid(tmp_path):
    # Every group of the cap array (F0, F0..F3, P0+P1) and of the FET units (those and the replica's
    # U0..U4) has its mean on one point, F0's. Known answer for the caps: F0 is the middle of the 5 x 5
    # units (3 x 3 and the dummy ring), two pitches of 36.46 + 1.2 + 3 um in, plus the MIM's 0.6 um
    # offset and half its side: x = 2 x 40.66 + 0.6 + 18.23 = 100.15 um. Read back from the GDS on its
    # own: the mean of all 25 cmim centres is that point (the block is symmetric about F0), and the
    # mean of the 55 FET PCells' centres lies on the units' point in x.
    (tmp_path / "array.spice").write_text(array_netlist())
    gds = tmp_path / "array.gds"
    run = draw(tmp_path / "array.spice", gds, top="array")
    assert run.returncode == 0, run.stdout + run.stderr
    found = centroids(run.stdout)
    caps = {g: found[("caps", g)] for g in ("F0", "F0..F3", "P0+P1")}
    units = {g: found[("units", g)] for g in ("F0", "F0..F3", "P0+P1", "U0..U4")}
    for groups in (caps, units):
        for g, (x, y) in groups.items():
            assert abs(x - groups["F0"][0]) < 0.005 and abs(y - groups["F0"][1]) < 0.005, (g, x, y, groups["F0"])
    assert abs(caps["F0"][0] - 100.15) < 0.005
    seen = subprocess.run(["klayout", "-zz", "-r", str(CASES / "inspect.py"), "-rd", f"gds={gds}", "-rd", "top=array",
                           "-rd", "where=1"], cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=300)
    assert seen.returncode == 0, seen.stderr
    at = collections.defaultdict(list)
    for line in seen.stdout.splitlines():
        if " at " in line:
            kind, xy = line.split(" at ")
            at[kind].append(tuple(map(float, xy.split())))
    mims, fets = at["inst cmim l=36.4600u w=36.4600u"], at["inst nmos l=10u ng=1 w=2u"]
    assert len(mims) == 25 and len(fets) == 55
    assert abs(sum(p[0] for p in mims) / 25 - caps["F0"][0]) < 0.005
    assert abs(sum(p[1] for p in mims) / 25 - caps["F0"][1]) < 0.005
    assert abs(sum(p[0] for p in fets) / 55 - units["F0"][0]) < 0.005


def test_centroid_of_a_missing_unit(tmp_path):
    # With P1's capacitor and FET unit left out, no centroid of P0+P1 is printed, and the note names P1
    (tmp_path / "array.spice").write_text(array_netlist(leave_out=("CP1", "MP1")))
    run = draw(tmp_path / "array.spice", tmp_path / "array.gds", top="array")
    assert run.returncode == 0, run.stdout + run.stderr
    found = centroids(run.stdout)
    assert ("caps", "P0+P1") not in found and ("units", "P0+P1") not in found and ("caps", "F0") in found
    assert "no centroid of caps P0+P1: Xfb_XCP1 not drawn" in run.stdout
    assert "no centroid of units P0+P1: Xfb_XMP1 not drawn" in run.stdout


@pytest.mark.parametrize("case, says", [("unknown_model.spice", "no drawing for XQ1's model npn13G2"),
                                        ("multiplier.spice", "has m=2"),
                                        ("garbled.spice", "cannot read the number two"),
                                        ("wide_finger.spice", "one finger of XML is wider than a row"),
                                        ("missing.spice", "No such file")])
def test_refuses(tmp_path, case, says):
    gds = tmp_path / "bad.gds"
    run = draw(CASES / case, gds)
    assert run.returncode != 0
    assert says in run.stdout + run.stderr
    assert not gds.exists()


# The judge of the kit's antenna deck (make antenna), on reports written here in the deck's form.
REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>csa_core</top-cell>
 <categories>
{categories} </categories>
 <items>
{items} </items>
</report-database>
"""
CATEGORY = "  <category>\n   <name>{}</name>\n   <description>rule {}</description>\n  </category>\n"
ITEM = ("  <item>\n   <category>'{}'</category>\n   <cell>csa_core</cell>\n   <values>\n"
        "    <value>polygon: (4.34,-310.85;4.34,-300.85;4.47,-300.85;4.47,-310.85)</value>\n   </values>\n  </item>\n")
RULES = ["Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.e_TopMetal1", "Ant.g", "Ant.h", "Ant.i"]


def judge(tmp_path, rules=RULES, items=(), last="Ant.i"):
    (tmp_path / "antenna.lyrdb").write_text(REPORT.format(categories="".join(CATEGORY.format(r, r) for r in rules),
                                                          items="".join(ITEM.format(r) for r in items)))
    (tmp_path / "run.log").write_text(f"Executing rule Ant.g\nExecuting rule {last}\n")
    return subprocess.run(["python3", "layout/antenna_check.py", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)


def test_antenna_clean(tmp_path):
    run = judge(tmp_path)
    assert run.returncode == 0 and "0 violations of 7 rules" in run.stdout


def test_antenna_violations(tmp_path):
    run = judge(tmp_path, items=["Ant.e_TopMetal1", "Ant.a"])
    assert run.returncode == 1 and "2 violations of 7 rules" in run.stdout and "Ant.e_TopMetal1" in run.stdout


@pytest.mark.parametrize("how, says", [("cut", "did not reach its last rule"), ("other", "declares no Ant rules"),
                                       ("no report", "no report")])
def test_antenna_cannot_judge(tmp_path, how, says):
    if how == "cut":
        run = judge(tmp_path, last="Ant.h")
    elif how == "other":
        run = judge(tmp_path, rules=["M1.a", "M1.b"])
    else:
        judge(tmp_path)
        (tmp_path / "antenna.lyrdb").unlink()
        run = subprocess.run(["python3", "layout/antenna_check.py", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and says in run.stderr


# Nets with no DC path (layout/dc_paths.py): known answers on written cases, then the drawn core.
def dc_paths(*args):
    return subprocess.run(["python3", "layout/dc_paths.py", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_dc_paths_floating():
    run = dc_paths(CASES / "dc_floating.spice")
    assert run.returncode == 1, run.stdout + run.stderr
    found = {line.split()[1] for line in run.stdout.splitlines() if "has no DC path" in line}
    assert found == {"X1/mid", "g", "p", "i1", "i2", "q"}
    assert "dut: 6 of 16 nets with no DC path" in run.stdout
    # the 1e15 Ohm tie holds t, and is said
    assert "note: t is held only through an R of 1 GOhm or more" in run.stdout


def test_dc_paths_clean():
    run = dc_paths(CASES / "dc_clean.spice")
    assert run.returncode == 0 and "dut: 0 of 13 nets with no DC path" in run.stdout, run.stdout + run.stderr
    assert "note:" not in run.stdout


def test_dc_paths_subckt_chosen():
    # the named subcircuit, not the last one: pair alone has its ports A and B, and mid held by R1
    run = dc_paths(CASES / "dc_clean.spice", "pair")
    assert run.returncode == 0 and "pair: 0 of 3 nets" in run.stdout


@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("* an inductor\n.subckt dut A B\nL1 A B 1n\n.ends\n", "an element it cannot judge: L1"),
    ("* an unknown model\n.subckt dut A B\nXQ1 A B A npn13G2\n.ends\n", "no rule for the model npn13G2"),
    ("* a resistance that is no number\n.subckt dut A B\nR1 A B lots\n.ends\n", "cannot read the resistance lots"),
    ("* a MOS short of a terminal\n.subckt dut A B\nXM1 A B A sg13_lv_nmos w=1u l=1u\n.ends\n", "has 3 nodes, not 4"),
    ("* no .ends\n.subckt dut A B\nC1 A B 1p\n", "a .subckt with no .ends"),
    ("* nothing in it\n.subckt dut A B\n.ends\n", "holds no element"),
    ("* no subcircuit\nC1 A B 1p\n", "an element outside a .subckt"),
])
def test_dc_paths_cannot_judge(tmp_path, text, says):
    path = tmp_path / "case.spice"
    if text is not None:
        path.write_text(text)
    run = dc_paths(path)
    assert run.returncode == 2 and says in run.stderr, run.stdout + run.stderr


def test_dc_paths_core():
    # The drawn core's extraction: no net may float at DC (the dummy caps' plates once did, and the
    # operating point of every channel run on the extracted core was singular). make gds draws the
    # GDS (make test does it first); the extraction is remade here when missing or older.
    gds, extracted = ROOT / "build/gds/csa_core.gds", ROOT / "build/extracted/csa_core.spice"
    assert gds.exists(), "no build/gds/csa_core.gds: run make gds"
    if not extracted.exists() or extracted.stat().st_mtime < gds.stat().st_mtime:
        run = subprocess.run(["signoff", "extract", "signoff/csa_core.toml", "csa_core"], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0 and extracted.exists(), run.stdout + run.stderr
    run = dc_paths(extracted, "csa_core")
    assert run.returncode == 0 and "csa_core: 0 of " in run.stdout, run.stdout + run.stderr


def coupling(path, *limit):
    return subprocess.run(["python3", "layout/coupling.py", str(path), *limit], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_coupling_known():
    # coupling.spice's comments give the sums; a pair written in either order adds to one sum
    run = coupling(CASES / "coupling.spice")
    lines = run.stdout.splitlines()
    assert "coupling: xfb_r IN 1.20 fF PA 0.20 fF SVG 0.05 fF" in lines
    assert "coupling: xfb_su IN 0.40 fF PA 0.70 fF SVG 0.00 fF" in lines
    assert "coupling: xfb_vonb IN 0.49 fF PA 0.00 fF SVG 0.00 fF" in lines
    assert "coupling: xfb_sub IN 0.00 fF PA 0.00 fF SVG 0.00 fF" in lines
    assert not any("xfb_vgl" in l or "xfb_mf0_1" in l for l in lines)   # the units' nets are no logic
    assert run.returncode == 1 and lines[-1].endswith("xfb_r to IN 1.20 fF, xfb_su to PA 0.70 fF"), run.stdout
    # the limit is read: at 1.5 fF none is over; at 0.45 vonb's 0.49 is
    assert coupling(CASES / "coupling.spice", "1.5").returncode == 0
    low = coupling(CASES / "coupling.spice", "0.45")
    assert low.returncode == 1 and "xfb_vonb to IN 0.49 fF" in low.stdout


@pytest.mark.parametrize("text,says", [
    (None, "cannot read"),
    ("Cw0 IN xfb_r 3e-16\nCw1 IN xfb_r\n", "cannot read the line"),
    ("Cw0 IN xfb_r three\n", "cannot read the capacitance"),
    ("Cw0 IN PA 3e-16\n", "no logic net"),
    ("Cw0 SVG xfb_r 3e-16\nCw1 IN xfb_r 1e-16\n", "PA is on no C element"),
])
def test_coupling_cannot_judge(tmp_path, text, says):
    path = tmp_path / "x.spice"
    if text is not None:
        path.write_text(text)
    run = coupling(path)
    assert run.returncode == 2 and says in run.stderr, run.stdout + run.stderr


@pytest.mark.xfail(strict=True, reason="listed miss: on the drawn core xfb_r (IN 1.51, PA 1.46 fF), xfb_rb (IN 0.92), "
                   "xfb_su (IN 0.82), xfb_sub (IN 0.61, PA 0.77) and xfb_von (PA 0.62) are still at 0.5 fF or more "
                   "(layout/README.md)")
def test_coupling_core():
    # The drawn core's extraction: every logic net of the feedback array under 0.5 fF to IN and to PA
    gds, extracted = ROOT / "build/gds/csa_core.gds", ROOT / "build/extracted/csa_core.spice"
    assert gds.exists(), "no build/gds/csa_core.gds: run make gds"
    if not extracted.exists() or extracted.stat().st_mtime < gds.stat().st_mtime:
        run = subprocess.run(["signoff", "extract", "signoff/csa_core.toml", "csa_core"], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0 and extracted.exists(), run.stdout + run.stderr
    run = coupling(extracted)
    assert run.returncode == 0, run.stdout + run.stderr
