# layout/csa_core.py: the drawn core csa_core (preamp, fbarray, replica) on IHP SG13G2, drawn with
# KLayout's Python API and the kit's PCells (library SG13_dev). From the project's root (make gds):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa_core.py
# Options: -rd netlist=build/csa_core_sch.spice -rd top=csa_core -rd gds=build/gds/csa_core.gds
#
# Devices, sizes and connectivity come from the schematic netlist, flattened (net n of instance
# Xrep is Xrep_n, as the extraction names it), so a schematic change needs no change here. The
# placement is by hand-chosen groups (the tables below); a device that no group names goes into a
# general row, one row a device kind and body net.
#
# Wiring, one fixed scheme for this core and no router:
#  - Metal1 and Metal2 are local to a device: finger straps, gate bars, taps;
#  - every terminal is brought up to a Metal4 pin; from each pin a Metal4 drop runs straight down
#    into the routing channel under its row;
#  - in a channel each net has one horizontal Metal3 track, which the drops land on;
#  - a net that reaches more than one channel, and every port, has one vertical Metal4 column left
#    of the rows, which its tracks reach;
#  - Metal5 and TopMetal1 are the MIM plates (and pads in the supply straps' via stacks); VSS
#    strips on Metal5 run between the cap array's columns; TopMetal2 straps run over the VDD and
#    VSS columns. Port labels are Metal4 texts on the columns.
import math
import re

import pya


class LayoutError(Exception):
    """A netlist that this script cannot draw: klayout -zz stops with exit code 1, and no GDS is written."""

NETLIST = globals().get("netlist", "build/csa_core_sch.spice")
TOP = globals().get("top", "csa_core")
GDS = globals().get("gds", "build/gds/csa_core.gds")

# The six 2 pF units of fbarray (F0..F3: Cf; P0, P1: Cpz) in a 3 x 3 block with F0 at its centre
# and three dummy units (None) in it, so that each ratio that the array sets is common-centroid:
# the range ratio (F0..F3 against F0) and the pole-zero gain Cpz/Cf in both ranges (P0 + P1 against
# F0, and against F0..F3). F0 is the centre, P0 and P1 lie on a diagonal through it, F1..F3 round it
# with their mean on it: F1 (0, -1), F2 (+1, 0), F3 (-1, +1) in columns and rows from F0 sum to
# zero. A 2 x 3 block of the six (P0 F1 F2 / F3 F0 P1) leaves F0 2/3 of a row from F1..F3's mean,
# as no unit of an even block sits at its centre. The block lies inside a ring of dummy units
# (both plates on VSS: a plate on nothing floats at DC, and the operating point of the extracted
# core is singular), so that every unit sees the same neighbours.
CAP_ARRAY = [["Xfb_XCP0", "Xfb_XCF1", None],
             [None, "Xfb_XCF0", "Xfb_XCF2"],
             ["Xfb_XCF3", None, "Xfb_XCP1"]]
# The long triode FET units (five 2u/10u in series, drawn as one strip of shared diffusion), in a
# 3 x 5 grid at one column and one row pitch (None: an empty slot): F0 at the centre, and the
# means of F1..F3, of P0 and P1 and of the replica's five units (U) on it too, so that F0 against
# P0 + P1 (the high range's cancellation), F0..F3 against P0 + P1 (the low range's) and VG's
# reference against the units it sets are common-centroid. Three of the replica's units run down
# the middle column as before; the other two sit beside F0 and F3 (five units with their mean on
# an occupied centre cannot all share one column).
FET_UNITS = [[None, "Xrep_XU0", None],
             ["Xfb_XMP0", "Xrep_XU1", "Xfb_XMF1"],
             ["Xfb_XMF2", "Xfb_XMF0", "Xrep_XU2"],
             ["Xrep_XU3", "Xfb_XMF3", "Xfb_XMP1"],
             [None, "Xrep_XU4", None]]
# The groups whose centroids the script reports (layout: centroid ...): the name of each unit's
# capacitor or FET unit, as in the tables above.
CENTROIDS = {"caps": {"F0": ["Xfb_XCF0"], "F0..F3": ["Xfb_XCF0", "Xfb_XCF1", "Xfb_XCF2", "Xfb_XCF3"],
                      "P0+P1": ["Xfb_XCP0", "Xfb_XCP1"]},
             "units": {"F0": ["Xfb_XMF0"], "F0..F3": ["Xfb_XMF0", "Xfb_XMF1", "Xfb_XMF2", "Xfb_XMF3"],
                       "P0+P1": ["Xfb_XMP0", "Xfb_XMP1"],
                       "U0..U4": ["Xrep_XU0", "Xrep_XU1", "Xrep_XU2", "Xrep_XU3", "Xrep_XU4"]}}
POS = {}   # where each unit was drawn: the centre of its MIM or of its strip of diffusion
# The input device in its fingers, with the replica's input device (same finger, same L) beside
# it, so that VREF tracks IN's DC level; dummy fingers at both ends (tied to the substrate by taps of
# their own, Mos.draw_dummy) and a substrate ring round them.
INPUT_ROW = ["Xpre_XM1", "Xrep_XM1R"]
# The input device (the first of INPUT_ROW) is strapped (Mos with strap=True): its 4.37 mA through
# 1 Ohm of source wiring moves IN by 4.4 mV and degenerates it (gm R = 0.15 at 1 Ohm), and the gate's
# route is in series with the strip: 50 Ohm is 0.9 nV/rtHz, about the device's own white noise.
#  - gate: under the poly bar a strap of Metal1, Metal2 and Metal3 GS um high, the whole length of
#    the device, joined by arrays of Via1 and Via2; its Metal2 and Metal3 run on left, under the
#    dummy finger and the ring, onto the IN column (Via3), and a Metal4 pad on it under the dummy
#    (Via3 array) carries IN's port label: the strip comes in at the gate;
#  - source: a Metal3 strap over the source bar (Via2 along all of it), Metal4 patches between the
#    drain's drops (Via3 arrays), and over the device a plate of Metal5, TopMetal1 and TopMetal2
#    (Via4, TopVia1, TopVia2 arrays) that runs left onto the VSS column, joined to it by the same
#    stack; VSS's port label sits on the column there.
# Figures from the resistance extraction: layout/README.md.
GS = 2.0
STRAPS = {}   # what the strapped device drew, for main(): gate strap box, label pad, source plate

ROW_WIDTH = 300.0   # general rows wrap here (um): a narrow core, as channels of a strip chip sit side by side
PF = 2.2            # pin field left of each MOS: source, gate and drain pins 0.7 um apart
PR = 1.4            # a switch's drain pin field on its right: the pin 0.7 um clear of the last strip
MARGIN = 1.5        # row to channel: keeps wells of different nets 1.8 um apart (NW.b1)
GAP = 0.4           # between tracks, and between columns
# Track and column widths: the supplies 4 um; a net on the channels of 300 um of MOS width or more
# (the preamp's main branch) 1.5 um; the rest 0.3 um. Filled in from the netlist by main().
WIDTH = {}
# IN, PA and SVG never run side by side: 20 fF from IN to PA moves the high range's Cf by 1 %
# (finding R16), and every 80 fF from PA (or a low-range unit's end, which follows PA) to SVG moves
# Cpz by 1 %. In every channel their tracks come last, in this order, with a VSS track between IN
# and PA and a VDD track between PA and SVG; the columns go the same way.
TRACK_ORDER = ["IN", "VSS", "PA", "VDD", "SVG"]
SHIELDS = {("IN", "PA"): "VSS", ("PA", "SVG"): "VDD"}
COLUMN_ORDER = TRACK_ORDER
# IN, PA and SVG have a supply on both sides in every channel and column: where a neighbour of
# theirs is no supply, a GUARD um VSS track or column goes between (guarded()); in a MOS's pin field,
# a VSS drop between their pin and a gate's that is no supply (Mos). The range logic's nets swing the
# whole supply when RANGE changes: 1 fF to IN puts 1.2 fC on it.
GUARD = 0.5
QUIET = {"VSS", "VDD"}
SENSITIVE = {"IN", "PA", "SVG"}


def sensitive(net):
    """IN, PA, SVG, and the plates and nodes of the cap array (an on switch joins each to IN or PA)."""
    return net in SENSITIVE or net in PLATES or net in NODES
# An idle unit of the array holds its plate (B1..B3: a plate of the cap array that is no port) at one
# end of the feedback and its node (n1..n3: a net that MOS join to two plates, not itself a plate) at
# the other: the plate at IN and the node at PA in the high range, the other way round in the low one.
# Every fF between a plate and a node, a plate and PA, or a node and IN adds 0.05 % to the high
# range's 2 pF (finding R16). In a channel the plates' tracks come first (top), the nodes' tracks in
# the middle of the other nets, and IN, VSS, PA, VDD, SVG last; the plates' columns lie nearest the
# rows after the ports', the nodes' farthest out. Filled in from the netlist by main().
PLATES, NODES = set(), set()


ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(TOP)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0),
          "NWell": (31, 0), "label": (50, 25)}
L = {name: ly.layer(*ld) for name, ld in LAYERS.items()}
CUT = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def snap(x):
    return round(x / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)   # the centre on the grid first, so that every cut keeps its size
    box(layer, x - half, y - half, x + half, y + half)


def stack(x, y, lo):
    """Vias from metal lo up to a Metal4 pin at (x, y); 0.4 um pads (minimum area) on the metals between."""
    if lo == "Metal1":
        box("Metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)   # a 0.16 um finger strip takes no via alone
    for metal in METALS[METALS.index(lo):3]:
        square(CUT[metal], x, y, 0.095)
        if metal != lo:
            square(metal, x, y, 0.2)
    box("Metal4", x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def pcell(name, **params):
    """One kit PCell; parameters as strings, as the kit's own examples give them."""
    cell = ly.create_cell(name, "SG13_dev", {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()})
    if cell is None:
        raise LayoutError(f"layout: the kit gave no {name} PCell for {params}")
    return cell


def shapes_of(cell, layer):
    """The distinct boxes of a PCell on one layer, left to right (the pmos PCell draws some twice)."""
    found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (s.dbox for s in cell.each_shape(ly.layer(*LAYERS[layer])) if s.is_box())}
    return sorted(found)


def um(text):
    """A SPICE number (2u, 0.5e-6, 36.46e-6) in um."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[munpf]?)[a-z]*", text.strip().lower())
    if m is None:
        raise LayoutError(f"layout: cannot read the number {text}")
    return float(m[1]) * {"": 1, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m[2]] * 1e6


# ---- the schematic, flattened ----
class Dev:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets = name, model, nets
        self.w, self.l = um(params.get("w", "0")), um(params.get("l", "0"))
        self.ng = int(params.get("ng", "1"))
        if params.get("m", "1") != "1":
            raise LayoutError(f"layout: {name} has m={params['m']}; repeat the instance instead")
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd"}.get(model)
        if self.kind is None:
            raise LayoutError(f"layout: no drawing for {name}'s model {model}")


def read_netlist(path):
    subckts, current, lines = {}, None, []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = subckts[words[1]] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            current[1].append((words[0], plain[:-1], plain[-1], dict(w.split("=", 1) for w in words[1:] if "=" in w)))
        elif current is not None and not key.startswith("."):
            raise LayoutError(f"layout: cannot draw the element {words[0]} in {path}")
    return subckts


def flatten(subckts, name):
    devices = []

    def walk(sub, prefix, nets):
        ports, items = subckts[sub]
        for inst, nodes, model, params in items:
            nodes = [nets.get(n, prefix + n) for n in nodes]
            if model in subckts:
                walk(model, prefix + inst + "_", dict(zip(subckts[model][0], nodes)))
            else:
                devices.append(Dev(prefix + inst, model, nodes, params))

    if name not in subckts:
        raise LayoutError(f"layout: no .subckt {name} in {NETLIST}")
    walk(name, "", {p: p for p in subckts[name][0]})
    return subckts[name][0], devices


# ---- elements: each draws itself at (x0, y0) and returns its Metal4 pins [(x, y, net)] ----
class Element:
    x1 = y1 = x2 = y2 = 0.0  # extent about its own origin

    def width(self):
        return self.x2 - self.x1


def gate_bar(x0, y0, gates, xpin):
    """Poly bar under the fingers (0.1 um clear of the active), one contact a finger, Metal1 bar to the pin."""
    box("GatPoly", x0 + gates[0][0] - 0.1, y0 - 0.65, x0 + gates[-1][2] + 0.1, y0 - 0.1)
    for g in gates:
        square("Cont", x0 + (g[0] + g[2]) / 2, y0 - 0.42, 0.08)
    box("Metal1", xpin - 0.15, y0 - 0.57, x0 + gates[-1][2] + 0.1, y0 - 0.27)


class Mos(Element):
    """One MOS PCell with its ng fingers: sources strapped by a Metal2 bar at a quarter of the finger,
    drains at three quarters, gates by a poly bar under the device; pins in a field on its left.
    A switch (switch=True: a MOS between two plates of the cap array, carrying signal charge only;
    a dummy switch has both on one plate) keeps its drain away from its source: minimum bars, and
    its drain pin on its right (PR)."""

    def __init__(self, d, nets=None, switch=False, ng=None, strap=False):
        self.d, self.nets, self.switch, self.strap = d, nets or d.nets, switch, strap
        # ng < d.ng: a parallel piece of the device with that many of its fingers (folded(): LVS sums
        # the pieces back into one device)
        ng = ng or d.ng
        self.cell = pcell(d.kind, w=f"{d.w * ng / d.ng:.6g}u", l=f"{d.l:.4g}u", ng=ng)
        self.strips = shapes_of(self.cell, "Metal1")
        self.gates = shapes_of(self.cell, "GatPoly")
        self.wf = self.strips[0][3]
        # The bars sit as on a finger of at least 1 um: on a narrower one (0.15 to 0.5 um here) a
        # quarter and three quarters of the finger are too close for two 0.26 um bars (M2.b, or a
        # source-drain short), and its strips are carried up on Metal1 to them.
        self.wb = max(self.wf, 1.0)
        # A gate that is no supply, beside a source or drain on IN, PA or SVG: a VSS drop between their
        # pins (the gate line of a switch swings the whole supply when RANGE changes, and its drop ran
        # 0.4 um from the source's down the channel); each guard widens the pin field by 0.7 um.
        dn, gn, sn = self.nets[:3]
        noisy = gn not in QUIET
        self.guard_s = noisy and sensitive(sn)
        self.guard_d = noisy and sensitive(dn) and not switch
        self.pf = PF + 0.7 * (self.guard_s + self.guard_d)
        b = self.cell.dbbox()
        self.x1, self.y1, self.x2, self.y2 = 0.0, -0.7, self.pf + b.right + (PR if switch else 0.0), max(b.top, self.wb + 0.31)
        if strap:
            if switch or self.wf < 4.0:
                raise LayoutError(f"layout: {d.name}: the strap is drawn on fingers of 4 um or more only")
            self.y1 = -0.7 - GS - 0.3   # the gate strap under the poly bar, 0.45 um clear of the ring's pin pads

    def draw(self, x0, y0):
        if self.d.name == "dummy":
            return self.draw_dummy(x0, y0)
        dn, gn, sn = self.nets[:3]
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x0 + self.pf, y0))))
        ys, yd = y0 + 0.25 * self.wb, y0 + 0.75 * self.wb
        h = 0.26 if self.wf < 2 or self.switch else min(0.3 * self.wf, 2.0)   # bar height: wider fingers carry more
        for i, s in enumerate(self.strips):
            x, y = x0 + self.pf + (s[0] + s[2]) / 2, ys if i % 2 == 0 else yd
            # the pad (V1.c1: 0.05 endcap); below a 1 um finger it runs down to the strip's foot, which
            # also gives a 0.16 x 0.26 um strip the 0.09 um2 of M1.d
            foot = min(y - max(h, 0.29) / 2, y0 + s[1]) if self.wf < 1.0 else y - max(h, 0.29) / 2
            box("Metal1", x - 0.125, foot, x + 0.125, y + max(h, 0.29) / 2)
            n = max(1, int((h - 0.1 + 0.22) / 0.41))              # Via1 0.19 um, 0.22 apart, 0.05 inside
            for k in range(n):
                square("Via1", x, y + (k - (n - 1) / 2) * 0.41, 0.095)
        centres = [x0 + self.pf + (s[0] + s[2]) / 2 for s in self.strips]
        last_s, last_d = centres[0::2][-1], centres[1::2][-1]
        box("Metal2", x0 + 0.15, ys - h / 2, last_s + 0.145, ys + h / 2)
        xg = x0 + 1.0 + 0.7 * self.guard_s    # the gate's pin, after the source's guard
        xd = xg + 0.7 * (1 + self.guard_d)    # the drain's pin, after the drain's guard
        gate_bar(x0 + self.pf, y0, self.gates, xg)
        if self.switch:
            # the drain bar runs right, from the first drain strip to a pin right of the device: no
            # drain metal in the pin field beside the source's, and the two drops on opposite sides
            xr = x0 + self.x2 - PR / 2
            box("Metal2", centres[1] - 0.145, yd - h / 2, xr + 0.15, yd + h / 2)
            pins = [(x0 + 0.3, ys, sn), (xg, y0 - 0.42, gn), (xr, yd, dn)]
            for px, py, net in pins:
                stack(px, py, "Metal1" if net is gn and py < y0 else "Metal2")
            return pins + self.guards(x0, y0, ys, yd)
        box("Metal2", xd - 0.15, yd - h / 2, last_d + 0.145, yd + h / 2)
        pins = [(x0 + 0.3, ys, sn), (xg, y0 - 0.42, gn), (xd, yd, dn)]
        # A wide device also drops its source and drain every 10 um along its bars, 5 um apart.
        x = x0 + self.pf + 10.0
        while x < last_s - 2.0:
            pins.append((x, ys, sn))
            if x + 5.0 < last_d - 2.0:
                pins.append((x + 5.0, yd, dn))
            x += 10.0
        for px, py, net in pins:
            if self.strap and net is sn and py == ys:
                continue   # the source strap's via arrays join these pins
            stack(px, py, "Metal1" if net is gn and py < y0 else "Metal2")
        if self.strap:
            self.draw_strap(x0, y0, ys, h, last_s, [p[0] for p in pins if p[2] is dn and p[1] == yd])
        return pins + self.guards(x0, y0, ys, yd)

    def draw_strap(self, x0, y0, ys, h, last_s, drains):
        """The input device's gate and source straps (INPUT_ROW above); main() joins them to the
        columns and puts the port labels on them."""
        xe = x0 + self.pf + self.gates[-1][2] + 0.1
        gy1, gy2 = y0 - 0.57 - GS, y0 - 0.27     # the gate strap, its top the Metal1 gate bar's
        box("Metal1", x0 + 0.1, gy1, xe, gy2)
        box("Metal2", x0 + 0.1, gy1, xe, gy2)
        box("Metal3", x0 + 0.1, gy1, xe, gy2)
        # the arrays below the gate pin's own via (y0 - 0.42), 0.3 um clear of it
        vias("Via1", x0 + 1.5, gy1, xe, y0 - 0.8)
        vias("Via2", x0 + 1.5, gy1, xe, y0 - 0.8)
        sy1, sy2 = ys - h / 2, ys + h / 2
        box("Metal3", x0 + 0.15, sy1, last_s + 0.145, sy2)
        vias("Via2", x0 + 0.15, sy1, last_s + 0.145, sy2)
        # Metal4 patches on the source strap between the drain's drops (0.3 um wide, 0.45 um clear)
        edges = [x0 + 0.15] + [e for x in sorted(drains) for e in (x - 0.6, x + 0.6)] + [last_s + 0.145]
        for a, b in zip(edges[0::2], edges[1::2]):
            if b - a >= 0.6:
                box("Metal4", a, sy1, b, sy2)
                vias("Via3", a, sy1, b, sy2)
                vias("Via4", a, sy1, b, sy2)
        STRAPS["gate"] = (x0 + 0.1, gy1, xe, gy2)
        STRAPS["pad"] = x0 - 0.35                # the label pad's right end, clear of the source drop at x0 + 0.3
        STRAPS["source"] = (sy1, y0 + self.wf - 0.3, last_s + 0.145)

    def guards(self, x0, y0, ys, yd):
        """The VSS drops between the gate's pin and a sensitive source's or drain's: Metal4 alone,
        from level with the pin above them down to the channel's VSS track (place_row draws the drop)."""
        xg = x0 + 1.0 + 0.7 * self.guard_s
        return ([(xg - 0.7, ys, "VSS")] if self.guard_s else []) + ([(xg + 0.7, yd, "VSS")] if self.guard_d else [])

    def draw_dummy(self, x0, y0):
        """A dummy finger: gate, sources and drains joined on Metal1 to a ptap1 of its own in the pin
        field, and to nothing above Metal1. Its gate has that tap's diode at the first metal, and the
        metal of VSS (the supply columns, the dummy caps' plates) reaches no gate: the kit's antenna
        rule Ant.e counts the metal of a net against the gate area on it. The tap ties the finger to
        the substrate, VSS, which the extraction and LVS see (a ptap1 is a wire to the substrate)."""
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x0 + PF, y0))))
        tap = pcell("ptap1", w="0.78u", l=f"{snap(self.wf + 0.7):.3f}u")
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(snap(x0 + 0.3), snap(y0 - 0.7)))))
        gate_bar(x0 + PF, y0, self.gates, x0 + 0.6)
        right = x0 + PF + self.strips[-1][2]
        box("Metal1", x0 + 0.45, y0 - 0.57, right, y0 - 0.27)   # the tap's Metal1, the gate contacts and the strips
        for st in self.strips:
            box("Metal1", x0 + PF + st[0], y0 - 0.57, x0 + PF + st[2], y0 + st[1] + 0.1)
        return []


class Chain(Element):
    """A series string of equal single-finger MOS as one strip of shared diffusion: each PCell's
    drain contact lies on the next one's source contact; the inner nodes need no wire."""

    def __init__(self, devs, ends, gate, name=None):
        self.devs, self.ends, self.gate, self.name = devs, ends, gate, name
        d = devs[0]
        self.cell = pcell(d.kind, w=f"{d.w:.4g}u", l=f"{d.l:.4g}u", ng=1)
        self.strips = shapes_of(self.cell, "Metal1")
        self.gates = shapes_of(self.cell, "GatPoly")
        self.step = self.strips[-1][0] - self.strips[0][0]
        self.wf = self.strips[0][3]
        b = self.cell.dbbox()
        self.x1, self.y1, self.x2, self.y2 = 0.0, -0.7, PF + b.right + self.step * (len(devs) - 1), b.top

    def draw(self, x0, y0):
        gates = []
        for i in range(len(self.devs)):
            x = x0 + PF + i * self.step
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x, y0))))
            gates += [(g[0] + x - x0 - PF, g[1], g[2] + x - x0 - PF, g[3]) for g in self.gates]
        gate_bar(x0 + PF, y0, gates, x0 + 1.0)
        sx = (self.strips[0][0] + self.strips[0][2]) / 2
        xa, xb, y = x0 + PF + sx, x0 + PF + sx + self.step * len(self.devs), y0 + self.wf / 2
        stack(xa, y, "Metal1")
        stack(x0 + 1.0, y0 - 0.42, "Metal1")
        stack(xb, y, "Metal1")
        POS[self.name] = ((xa + xb) / 2, y)
        return [(xa, y, self.ends[0]), (x0 + 1.0, y0 - 0.42, self.gate), (xb, y, self.ends[1])]


class Cap(Element):
    """A cmim: the top plate (TopMetal1) leaves by a tab down to TopVia1 on a Metal5 island, the
    bottom plate (Metal5) by a Metal5 tab; both pins sit under the plate, clear of the MIM."""

    def __init__(self, name, side, top_net, bottom_net, slot=None):
        # slot: the square place that the cap sits in, at its lower left corner (the array's largest
        # cap), so that every column and row of an array keeps one pitch
        slot = side if slot is None else slot
        if slot < side:
            raise LayoutError(f"layout: cap {name} ({side} um) is larger than its slot ({slot} um)")
        self.name, self.side, self.nets, self.slot = name, side, (top_net, bottom_net), slot
        self.cell = pcell("cmim", w=f"{side:.4f}u", l=f"{side:.4f}u")
        self.x1, self.y1, self.x2, self.y2 = 0.0, 0.0, slot + 1.2, 3.5 + slot + 0.6

    def draw(self, x0, y0):
        mx, my = snap(x0 + 0.6 + (self.slot - self.side) / 2), y0 + 3.5   # the MIM's lower left corner
        POS[self.name] = (mx + self.side / 2, my + self.side / 2)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(mx, my))))
        yp = my - 2.5
        xt, xb = snap(mx + 0.3 * self.side), snap(mx + 0.7 * self.side)
        box("TopMetal1", xt - 0.82, yp - 0.82, xt + 0.82, my + self.side / 2)   # into the plate, whose inset varies
        square("TopVia1", xt, yp, 0.21)
        square("Metal5", xt, yp, 0.31)
        box("Metal5", xb - 0.31, yp - 0.31, xb + 0.31, my)
        for x in (xt, xb):
            square("Via4", x, yp, 0.095)
            box("Metal4", x - 0.15, yp - 0.2, x + 0.15, yp + 0.2)
        return [(xt, yp, self.nets[0]), (xb, yp, self.nets[1])]


class Slot(Element):
    """An empty place of a grid (the FET units'): as wide as the units, draws nothing."""

    def __init__(self, like):
        self.x1, self.y1, self.x2, self.y2 = like.x1, like.y1, like.x2, like.y2

    def draw(self, x0, y0):
        return []


class Res(Element):
    """An rppd. Up to 100 um it is straight, and its top end's pin is moved 1 um aside on Metal2, off
    the bottom end's drop. Longer ones are bent into an even number of segments, so that both ends
    come out at the bottom, with the segment l that the kit's model turns into the schematic's
    length: leff = (b+1) l + b (2 weff / 1.85 + ps). LVS measures the centre line, (b+1) l +
    b (2w + ps), 0.45 um a bend longer at w = 0.5 um (0.5 % at most here), within its 1 %."""

    def __init__(self, d):
        self.d = d
        segments = 1 if d.l <= 100.0 else math.ceil(d.l / 100.0)
        segments += segments % 2 if segments > 1 else 0
        bends, ps = segments - 1, 0.18
        lseg = (d.l - bends * (2 * (d.w + 0.006) / 1.85 + ps)) / segments
        self.cell = pcell("rppd", w=f"{d.w:.4g}u", l=f"{snap(lseg):.3f}u", b=bends, ps=f"{ps}u")
        self.ends = sorted(shapes_of(self.cell, "Metal1"), key=lambda e: (e[1], e[0]))
        b = self.cell.dbbox()
        self.ox = -b.left
        self.x1, self.y1, self.x2, self.y2 = 0.0, b.bottom - 0.3, b.width() + 1.5, b.top

    def draw(self, x0, y0):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x0 + self.ox, y0))))
        pins = []
        for e, net in zip(self.ends, self.d.nets[:2]):
            x, y = x0 + self.ox + (e[0] + e[2]) / 2, y0 + (e[1] + e[3]) / 2
            if e[1] > 0:   # the top end of a straight one
                square("Via1", x, y, 0.095)
                box("Metal2", x - 0.145, y - 0.13, x + 1.15, y + 0.13)
                x += 1.0
                stack(x, y, "Metal2")
            else:
                stack(x, y, "Metal1")
            pins.append((x, y, net))
        return pins


def tap_ring(x1, y1, x2, y2, kind, net):
    """A ring of ptap1 (substrate, VSS) or ntap1 (the well's net; 1 um wide for NBL.a) strips,
    the side strips between the top and bottom ones; its pin on the left strip."""
    t = 0.78 if kind == "ptap1" else 1.0
    for x, y, w, h in ((x1, y1, x2 - x1, t), (x1, y2 - t, x2 - x1, t),
                       (x1, y1 + t, t, y2 - y1 - 2 * t), (x2 - t, y1 + t, t, y2 - y1 - 2 * t)):
        cell = pcell(kind, w=f"{snap(w):.3f}u", l=f"{snap(h):.3f}u")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    for a, b, c, d in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        box("Metal1", a + 0.03, b + 0.03, c - 0.03, d - 0.03)   # one Metal1 loop: the strips' own ends leave notches
    stack(x1 + t / 2, y1 + t + 0.8, "Metal1")
    return [(x1 + t / 2, y1 + t + 0.8, net)]


# ---- rows and channels ----
channels = []   # (row name, {net: (track y, [x of its drops], track width)})


def shielded(nets):
    """The nets of a channel with the shields that SHIELDS puts between IN, PA and SVG."""
    nets = set(nets)
    for pair, shield in SHIELDS.items():
        if set(pair) <= nets:
            nets.add(shield)
    return nets


def base(key):
    """The net of a track or column key: a guard is keyed net@k."""
    return key.split("@")[0]


def guarded(order, shield):
    """order with a shield key put between each sensitive() net (IN, PA, SVG, a plate or node of
    the cap array) and a neighbour that is no supply, the ends included (a row or a column that is
    not ours lies beyond them)."""
    out = []
    for i, net in enumerate(order):
        prev = out[-1] if out else None
        if (sensitive(net) and (prev is None or base(prev) not in QUIET)) or \
                (prev is not None and sensitive(prev) and base(net) not in QUIET):
            out.append(f"{shield}@{len(out)}")
        out.append(net)
    if out and sensitive(out[-1]):
        out.append(f"{shield}@{len(out)}")
    return out


def track_order(nets):
    """The tracks of a channel, top to bottom: the plates, half the other nets, the nodes, the
    other half, then IN, VSS, PA, VDD, SVG, with guards (VSS@k) where sensitive() needs them."""
    nets = shielded(nets)
    last = [n for n in TRACK_ORDER if n in nets]
    rest = sorted(nets - set(last) - PLATES - NODES)
    half = (len(rest) + 1) // 2   # the nodes with other nets on both sides: neither a plate nor IN beside them
    return guarded(sorted(nets & PLATES) + rest[:half] + sorted(nets & NODES) + rest[half:] + last, "VSS")


def place_row(name, elements, y_top, ring=None, well=None, gap=1.5, pitch=None):
    """Elements side by side under y_top, a tap ring round them (ring = (PCell, net)), an NWell
    over it all (well), then the channel below: one Metal3 track a net, the drops landing on it.
    Returns the next row's top: pitch under this one's if given (equal rows of an array)."""
    inset = 1.8 if ring else 0.0   # the ring's strip and 1 um inside it
    baseline = y_top - inset - max(e.y2 for e in elements)
    x, pins = inset, []
    for e in elements:
        pins += e.draw(x - e.x1, baseline)
        x += e.width() + gap
    x2, y1 = x - gap + inset, baseline + min(e.y1 for e in elements) - inset
    if ring:
        pins += tap_ring(0.0, y1, x2, y_top, *ring)
    if well:
        box("NWell", -0.5, y1 - 0.5, x2 + 0.5, y_top + 0.5)
    y = y1 - MARGIN - (0.5 if well else 0.0)
    tracks = {}
    for net in track_order(p[2] for p in pins):
        w = WIDTH.get(base(net), 0.3) if net == base(net) else GUARD
        xs = sorted(p[0] for p in pins if p[2] == net) or sorted(p[0] for p in pins if p[2] in TRACK_ORDER)
        tracks[net] = (y - w / 2, xs, w)   # a shield with no drop of its own runs along the others
        y -= w + GAP
    for px, py, net in pins:
        ty = tracks[net][0]
        box("Metal4", px - 0.15, ty - 0.2, px + 0.15, py + 0.2)
        square("Via3", px, ty, 0.095)
    channels.append((name, tracks))
    y += GAP - MARGIN - 0.5
    if pitch is not None:
        if y < y_top - pitch:
            raise LayoutError(f"layout: row {name} needs more than its pitch of {pitch} um")
        y = y_top - pitch
    return y


def vias(layer, x1, y1, x2, y2, size=0.19, space=0.29, inset=0.06):
    """Cuts filling a crossing of two wires (Via3, Via4: 0.19 um, 0.29 apart in arrays, 0.06 inside it)."""
    pitch = size + space
    nx, ny = (max(1, int((b - a - 2 * inset + space) / pitch)) for a, b in ((x1, x2), (y1, y2)))
    # the first centre on the grid and the rest at whole pitches from it: centres snapped one by one
    # can come 0.005 um closer than the pitch (TV1.b in a long array)
    cx, cy = snap((x1 + x2) / 2 - (nx - 1) / 2 * pitch), snap((y1 + y2) / 2 - (ny - 1) / 2 * pitch)
    for i in range(nx):
        for j in range(ny):
            square(layer, cx + i * pitch, cy + j * pitch, size / 2)


def plate_stack(x1, y1, x2, y2, top_metal=True):
    """Metal5, TopMetal1 (and TopMetal2) over a box, joined by arrays of TopVia1 (0.42 um, 0.42 apart,
    0.42 inside TopMetal1) and TopVia2 (0.9 um, 1.06 apart, 0.5 inside)."""
    box("Metal5", x1, y1, x2, y2)
    box("TopMetal1", x1, y1, x2, y2)
    vias("TopVia1", x1, y1, x2, y2, size=0.42, space=0.42, inset=0.42)
    if top_metal:
        box("TopMetal2", x1, y1, x2, y2)
        vias("TopVia2", x1, y1, x2, y2, size=0.9, space=1.06, inset=0.5)


def supply_strap(x, w, y1, y2, skip=()):
    """A TopMetal2 strap over a supply's Metal4 column, joined to it every 40 um by a stack of
    Via4, Metal5, TopVia1 (0.42 um, 0.42 apart, 0.42 inside TopMetal1), TopMetal1 and TopVia2
    (0.9 um, 1.06 apart, 0.5 inside): 2.4 Ohm end to end on 890 um, where Metal4 alone is 19."""
    box("TopMetal2", x - w / 2, y1, x + w / 2, y2)
    n = max(1, int((y2 - y1 - w) / 40.0))
    for k in range(n + 1):
        yc = snap(y1 + w / 2 + k * (y2 - y1 - w) / max(n, 1))
        if any(a - w - 2.0 < yc < b + w + 2.0 for a, b in skip):
            continue   # a stack of its own is drawn there (the input device's source plate)
        b = (x - w / 2, yc - w / 2, x + w / 2, yc + w / 2)
        box("Metal5", *b)
        box("TopMetal1", *b)
        vias("Via4", *b)
        vias("TopVia1", *b, size=0.42, space=0.42, inset=0.42)
        vias("TopVia2", *b, size=0.9, space=1.06, inset=0.5)


def wrap(elements):
    rows, row, width = [], [], 0.0
    for e in elements:
        if row and width + e.width() > ROW_WIDTH:
            rows.append(row)
            row, width = [], 0.0
        row.append(e)
        width += e.width() + 3.0
    return rows + ([row] if row else [])


def folded(d, switch=False):
    """A MOS wider than a row as the fewest parallel pieces that each fit in one, its fingers shared out
    as evenly as whole fingers go (240: 120 + 120; 241: 121 + 120): still one device in the netlist,
    since LVS sums parallel pieces. The general rows then stack the pieces (the preamp's 240-finger
    sink, about 580 um in one PCell, made the core twice as wide as its rows)."""
    whole = Mos(d, switch=switch)
    if whole.width() <= ROW_WIDTH:
        return [whole]
    for k in range(2, d.ng + 1):
        if Mos(d, switch=switch, ng=-(-d.ng // k)).width() <= ROW_WIDTH:
            return [Mos(d, switch=switch, ng=d.ng // k + (1 if i < d.ng % k else 0)) for i in range(k)]
    raise LayoutError(f"layout: one finger of {d.name} is wider than a row of {ROW_WIDTH} um")


def order_chain(devs):
    """The devices of one unit in series order, or None if they are not a plain string."""
    sd = [(d.nets[0], d.nets[2]) for d in devs]
    count = {}
    for a, b in sd:
        count[a] = count.get(a, 0) + 1
        count[b] = count.get(b, 0) + 1
    ends = sorted(n for n, c in count.items() if c == 1)
    same = len({(d.kind, d.w, d.l, d.ng, d.nets[1], d.nets[3]) for d in devs}) == 1
    if len(ends) != 2 or not same or devs[0].ng != 1:
        return None
    chain, net, left = [], ends[0], list(devs)
    while left:
        nxt = next((d for d in left if net in (d.nets[0], d.nets[2])), None)
        if nxt is None:
            return None
        left.remove(nxt)
        chain.append(nxt)
        net = nxt.nets[2] if nxt.nets[0] == net else nxt.nets[0]
    return chain, ends


def join_straps(colx):
    """The input device's straps onto the IN and VSS columns; returns the two ports' label places."""
    if "IN" not in colx or "VSS" not in colx:
        raise LayoutError("layout: the strapped input device needs the IN and VSS columns")
    gx1, gy1, gx2, gy2 = STRAPS["gate"]
    xin = colx["IN"]
    win = WIDTH.get("IN", 0.3)
    for metal in ("Metal2", "Metal3"):   # on left, under the dummy finger and the ring, onto IN's column
        box(metal, xin - win / 2, gy1, gx1 + 0.5, gy2 - 0.45)
    box("Metal4", xin - win / 2, gy1, xin + win / 2, gy2 - 0.45)   # the column there, whatever its span
    vias("Via3", xin - win / 2, gy1, xin + win / 2, gy2 - 0.45)
    # the label pad: Metal4 on the strap under the left dummy, between the ring's VSS drop (0.39 um)
    # and the device's first source drop
    px1, px2 = 1.0, STRAPS["pad"]
    if px2 - px1 < 1.0:
        raise LayoutError("layout: no room for IN's label pad left of the input device")
    box("Metal4", px1, gy1, px2, gy2 - 0.45)
    vias("Via3", px1, gy1, px2, gy2 - 0.45)
    sy1, sy2, sx2 = STRAPS["source"]
    xv, wv = colx["VSS"], WIDTH["VSS"]
    plate_stack(xv - wv / 2, sy1, sx2, sy2)
    box("Metal4", xv - wv / 2, sy1, xv + wv / 2, sy2)
    vias("Via4", xv - wv / 2, sy1, xv + wv / 2, sy2)
    return {"IN": ((px1 + px2) / 2, (gy1 + gy2 - 0.45) / 2), "VSS": (xv, (sy1 + sy2) / 2)}


def main():
    ports, devices = flatten(read_netlist(NETLIST), TOP)
    channel_width = {}
    for d in devices:
        if d.kind in ("nmos", "pmos"):
            for net in (d.nets[0], d.nets[2]):
                channel_width[net] = channel_width.get(net, 0.0) + d.w
    WIDTH.update({net: 1.5 for net, w in channel_width.items() if w >= 300.0})
    WIDTH.update({"VDD": 4.0, "VSS": 4.0})
    # IN 1.5 um: with its port at the input device's gate, IN's column and tracks are the feedback
    # capacitors' way to the gate, in series with Cf and the strip (a pole at 1 / (2 pi R Cf Cdet /
    # (Cf + Cdet))); at 0.3 um they were 120 to 165 Ohm, and took 13 deg of the low range's margin
    # at 50 pF (resistance extraction, layout/README.md)
    if "IN" in ports:
        WIDTH["IN"] = max(WIDTH.get("IN", 0.3), 1.5)
    left = {d.name: d for d in devices}
    y = 0.0
    # A group entry that the netlist no longer holds is drawn as a dummy (cap array) or left out,
    # and said here, so that a renamed device never leaves its group unseen.
    unit_names = {n[:-1] for n in left if re.fullmatch(r".*[a-z]", n)}
    absent = [n for n in sum(CAP_ARRAY, []) + INPUT_ROW if n and n not in left]
    absent += [u for u in sum(FET_UNITS, []) if u and u not in unit_names]
    if absent:
        print(f"layout: note: not in {NETLIST}, so not drawn in their groups: {' '.join(absent)}")

    # The cap array: dummies round the common-centroid block.
    units = [[left.pop(n, None) for n in row] for row in CAP_ARRAY]
    plates = {n for row in units for u in row if u for n in u.nets[:2]}
    PLATES.update(plates - set(ports))
    joined = {}
    for d in devices:
        if d.kind in ("nmos", "pmos"):
            for a, b in ((d.nets[0], d.nets[2]), (d.nets[2], d.nets[0])):
                if b in plates and a not in plates:
                    joined.setdefault(a, set()).add(b)
    NODES.update(n for n, ends in joined.items() if len(ends) > 1)
    if any(u for row in units for u in row):
        # the dummies are unit-sized (F0's side); a larger cap (F1..F3, see fbarray) takes a larger
        # slot, and every slot of the array is the largest cap's
        side = next(u.w for row in units for u in row if u and u.name.endswith("XCF0"))
        slot = max(u.w for row in units for u in row if u)
        ncol = len(CAP_ARRAY[0]) + 2
        grid = [[None] * ncol] + [[None] + r + [None] for r in units] + [[None] * ncol]
        # One vertical pitch for every row of the array, the dummy rows too: each unit sees the
        # same neighbours at the same distances. It holds the busiest row's channel.
        channel = max(sum((WIDTH.get(n, 0.3) if n == base(n) else GUARD) + GAP for n in track_order(n for u in r if u for n in u.nets[:2])) for r in grid)
        pitch = snap(Cap("dummy", side, "VSS", "VSS", slot).y2 + 2 * MARGIN + 0.5 + channel)
        y_array = y
        for i, r in enumerate(grid):
            y = place_row(f"caps{i}", [Cap(u.name, u.w, *u.nets[:2], slot) if u else Cap("dummy", side, "VSS", "VSS", slot)
                                       for u in r], y, gap=3.0, pitch=pitch)
        # A VSS strip on Metal5 in each gap between two columns (1 um wide, 1 um clear of either
        # bottom plate), over the whole array: a bottom plate sees VSS beside it, not its neighbour's
        # plate (a B unit's plate beside a P or F0 plate on PA is IN to PA in the high range, R16).
        # Each strip reaches the VSS track of every row's channel by Via4, Metal4 and Via3.
        vss = [t["VSS"] for name, t in channels if name.startswith("caps") and "VSS" in t]
        if not vss:
            raise LayoutError("layout: the cap array's channels hold no VSS track for its strips")
        step = Cap("dummy", side, "VSS", "VSS", slot).width() + 3.0
        for k in range(1, ncol):
            xg = k * step - 1.5
            box("Metal5", xg - 0.5, min(ty - w / 2 for ty, _, w in vss), xg + 0.5, y_array - 0.6)
            for ty, xs, w in vss:
                if xg < max(xs):   # the track runs from its column, left of the array, to its last drop
                    box("Metal4", xg - 0.5, ty - w / 2, xg + 0.5, ty + w / 2)
                    vias("Via3", xg - 0.5, ty - w / 2, xg + 0.5, ty + w / 2)
                    vias("Via4", xg - 0.5, ty - w / 2, xg + 0.5, ty + w / 2)

    # The FET units, each a chain of five, in a grid: every row the same slots (an empty one as
    # wide as a unit) and one pitch, which holds the busiest row's channel.
    grid = []
    for r in FET_UNITS:
        row = []
        for unit in r:
            devs = sorted((d for n, d in left.items() if unit and re.fullmatch(re.escape(unit) + "[a-z]", n)), key=lambda d: d.name)
            found = order_chain(devs) if devs else None
            if found:
                for d in devs:
                    del left[d.name]
            row.append(Chain(found[0], found[1], devs[0].nets[1], unit) if found else None)
        grid.append(row)
    drawn = [c for r in grid for c in r if c]
    if drawn:
        channel = max(sum((WIDTH.get(n, 0.3) if n == base(n) else GUARD) + GAP
                          for n in track_order([c.ends[0] for c in r if c] + [c.ends[1] for c in r if c]
                                               + [c.gate for c in r if c] + ["VSS"])) for r in grid)
        pitch = snap(drawn[0].y2 - drawn[0].y1 + 2 * 1.8 + 2 * MARGIN + 0.5 + channel)
        for i, r in enumerate(grid):
            if any(r):
                y = place_row(f"units{i}", [c or Slot(drawn[0]) for c in r], y, ring=("ptap1", "VSS"), gap=3.0, pitch=pitch)
            else:
                y -= pitch

    # The input row: dummy, input device, dummy, replica's input device, dummy.
    inputs = [left.pop(n) for n in INPUT_ROW if n in left]
    if inputs:
        d0 = inputs[0]
        dummy = Dev("dummy", d0.model, ["VSS"] * 4, {"w": f"{d0.w / d0.ng}u", "l": f"{d0.l}u"})
        row = [Mos(dummy)]
        for d in inputs:
            row += [Mos(d, strap=d.name == INPUT_ROW[0]), Mos(dummy)]
        y = place_row("input", row, y, ring=("ptap1", "VSS"))

    # General rows: NMOS on the substrate; PMOS a well per body net; resistors; other capacitors.
    rest = sorted(left.values(), key=lambda d: d.name)
    for kind, ring in (("nmos", "ptap1"), ("pmos", "ntap1")):
        for body in sorted({d.nets[3] for d in rest if d.kind == kind}):
            if kind == "nmos" and body != "VSS":
                raise LayoutError(f"layout: NMOS bodies are the substrate (VSS); {body} cannot be drawn")
            # a MOS between two plates of the cap array (a range switch) is drawn as a switch
            group = [m for d in rest if d.kind == kind and d.nets[3] == body
                     for m in folded(d, switch=d.nets[0] in plates and d.nets[2] in plates)]
            for i, row in enumerate(wrap(group)):
                y = place_row(f"{kind}_{body}{i}", row, y, ring=(ring, body), well=kind == "pmos")
    passives = [Res(d) for d in rest if d.kind == "rppd"]
    caps = []
    for d in (d for d in rest if d.kind == "cmim"):
        area = d.w * d.l
        n = max(1, math.ceil(area / 5200.0))   # MIM.g: at most 5625 um2 a device; parallel units
        caps += [Cap(d.name, snap(math.sqrt(area / n)), *d.nets[:2]) for _ in range(n)]
    passives += sorted(caps, key=lambda c: -c.side)   # the resistors first, then the largest plates
    for i, row in enumerate(wrap(passives)):
        y = place_row(f"passive{i}", row, y, gap=3.0)

    # Columns: one Metal4 column a net that several channels share, and one for each port.
    spans = {}
    for _, tracks in channels:
        for net, (ty, _, _) in tracks.items():
            spans.setdefault(base(net), []).append(ty)
    missing = [p for p in ports if p not in spans]
    if missing:
        raise LayoutError(f"layout: the ports {missing} reach no device")
    colnets = [n for n in COLUMN_ORDER if n in spans] + [p for p in ports if p not in COLUMN_ORDER]
    colnets += sorted((n for n, ys in spans.items() if len(ys) > 1 and n not in colnets), key=lambda n: (0 if n in PLATES else 2 if n in NODES else 1, n))
    colnets = guarded(colnets, "VSS")   # a VSS guard column beside a sensitive() net where no supply is
    near = [y for n in SENSITIVE & set(spans) for y in spans[n]]
    colx, x = {}, -2.0
    for net in colnets:
        w = WIDTH.get(net, 0.3) if net == base(net) else GUARD
        colx[net] = x - w / 2
        x -= w + GAP
    for _, tracks in channels:
        for net, (ty, xs, w) in tracks.items():
            cols = [k for k in colx if base(k) == base(net)]
            x1, x2 = min(xs + [colx[k] for k in cols]), max(xs)
            box("Metal3", x1 - max(0.3, w / 2), ty - w / 2, x2 + 0.3, ty + w / 2)
            for k in cols:
                cw = WIDTH.get(k, 0.3) if k == base(k) else GUARD
                vias("Via3", colx[k] - cw / 2, ty - w / 2, colx[k] + cw / 2, ty + w / 2)
    for net, x in colx.items():
        # a guard column runs along IN, PA and SVG's columns as well as its own net's tracks
        ys, w = (spans[net], WIDTH.get(net, 0.3)) if net == base(net) else (spans[base(net)] + near, GUARD)
        end = max(0.4, WIDTH.get(base(net), 0.3) / 2 + 0.4 if net != base(net) else w / 2)   # M4.c1: past its net's widest via
        box("Metal4", x - w / 2, min(ys) - end, x + w / 2, max(ys) + end)
        skip = [STRAPS["source"][:2]] if net == "VSS" and "source" in STRAPS else []
        if net in ("VDD", "VSS") and max(ys) - min(ys) > 2 * w:
            supply_strap(x, w, min(ys) - w / 2, max(ys) + w / 2, skip)
    labels = {p: (colx[p], max(spans[p])) for p in ports}
    if STRAPS:
        labels.update(join_straps(colx))
    for p in ports:
        top.shapes(L["label"]).insert(pya.DText(p, pya.DTrans(pya.DVector(*labels[p]))))
    for block, groups in CENTROIDS.items():
        for group, names in groups.items():
            at = [POS[n] for n in names if n in POS]
            if len(at) == len(names):
                print(f"layout: centroid {block} {group} x {sum(p[0] for p in at) / len(at):.3f} y {sum(p[1] for p in at) / len(at):.3f}")
            else:
                print(f"layout: note: no centroid of {block} {group}: {' '.join(n for n in names if n not in POS)} not drawn")
    b = top.dbbox()
    print(f"layout: {len(devices)} devices, {len(channels)} rows, {len(colnets)} columns; "
          f"{b.width():.1f} x {b.height():.1f} um ({b.width() * b.height():.0f} um2) -> {GDS}")
    ly.write(GDS)


main()
