#!/usr/bin/env python3
"""groupstrip loop bench: the phase margin of every feedback loop of the channel, each broken in place.

    python3 benches/loop.py        (from the project root, as signoff runs it)

Environment: SIGNOFF_HEADER (models, .temp, .option, .param), SIGNOFF_NETLIST (the leaf subcircuits),
SIGNOFF_DIR (this run's folder), SIGNOFF_CDET (strip capacitance, unless the header sets cdet).

Method (Tian; Middlebrook's double injection): at the break, a 0 V source `vprobe NET probe_r` takes
the place of the wire, NET on the side that drives (L) and probe_r on the side that the loop enters
(R), and a current source `iprobe` feeds probe_r. Run 1 drives vprobe (1 V AC), run 2 iprobe (1 A AC).
With vR = v(probe_r) of run 1 (so vL = vR + 1) and ib = i(vprobe) of run 2 (so the current into the
L side is iL = -ib and into the R side iR = 1 + ib), Tv = -vL/vR, Ti = iL/iR and
    T = (Tv*Ti - 1) / (Tv + Ti + 2),
written below without its divisions. T is the return ratio of a negative-feedback loop: large and real
positive at low frequency, about -90 deg at crossover; phase margin = 180 + phase of T at |T| = 1.
The design files are never changed: each loop runs on a copy of the deck's text with one probe in it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import CORE, ERROR, NetlistError, blocks, cards, channel_deck, devices, instance_path  # noqa: E402

SWEEP = "dec 20 10 10g"
POINTS = 181
# name, RANGE (0 high, 1 low), subcircuit, the element there (a name, for blocks that stay schematic;
# in the core a MOS by its drain, gate and source nets, which survive extraction), its terminal (1 =
# first node), the net there. The core is flat here (netlist.flat_core): xpre_x is preamp's X.
LOOPS = [
    ("high", 0, CORE, ("xpre_x", "in", "vss"), 2, "in"),        # preamp via Cf and the FB FETs, high range
    ("low", 1, CORE, ("xpre_x", "in", "vss"), 2, "in"),         # the same, low range (four units of Cf)
    ("stage1", 0, "shaper", "X1", 4, "SVG"),                    # shaper stage 1: op-amp (-) input at SVG
    ("biquad", 0, "shaper", "X2", 4, "nb"),                     # MFB biquad: op-amp (-) input at nb
    ("vref", 0, CORE, ("xrep_xr", "vref", "vss"), 2, "vref"),   # replica input device, gate on VREF
    ("vg", 0, CORE, ("xrep_o1", "rep_b", "xrep_t"), 2, "rep_b"),  # VG servo: error amplifier input on B (a port: rep_b)
    ("boost", 0, CORE, ("vbnc", "xpre_s", "vss"), 2, "xpre_s"),    # sink cascode's booster MBN, gate on S
]
# Positive loops whose gain must stay below 1 at every frequency (no crossover, no phase margin):
# the bias core (constant-gm: MN1 diode, MN2 with R1, mirror MP1/MP2), broken at MN2's gate.
POSITIVE = [("bias", 0, "bias", "XMN2", 2, "n1")]
# The preamp's own gain where it matters (R9): the high-range loop's gain at 100 Hz, where the
# feedback factor is 1 (Rf against the strip's 55 pF at 100 Hz: 0.03 of it), with PA held by a DC
# current into IN at the bottom of a full-scale pulse: 50 mV (100 fC on 2 pF) plus a tenth.
# Also printed, not held: the same gain with PA held 120 mV under its rest, the plan's lowest PA
# (1.5 x full scale, a 15 mV rate shift and 30 mV to spare).
FULL_SCALE_DROP = 0.055
DEEPEST_DROP = 0.120
LOOPS_AT_BOTTOM = [("pa_fs", 0, CORE, ("xpre_x", "in", "vss"), 2, "in", FULL_SCALE_DROP),
                   ("pa_deep", 0, CORE, ("xpre_x", "in", "vss"), 2, "in", DEEPEST_DROP)]
FREQ_DC = 100.0


# One error for the whole bench: a netlist that can't be read, a probe that can't be placed, a run
# that fails or a loop that is not what it should be.
LoopError = NetlistError


def split(text, subckt, match, terminal, net):
    """The netlist text with the probe in place of the wire between net and terminal of the elements
    that match finds in subckt (one, by name; every one, by nets: parallel pieces of a device)."""
    lines = cards(text)
    hits = devices(text, subckt, match)
    spans = blocks(lines)
    first, last = spans[subckt.lower()]
    what = match if isinstance(match, str) else "MOS with drain, gate, source on " + ", ".join(match)
    if not hits or (isinstance(match, str) and len(hits) != 1):
        raise LoopError(f"{len(hits)} elements named {what} in subcircuit {subckt} (need {'one' if isinstance(match, str) else 'one or more'})")
    body = range(first + 1, last)
    taken = {word.lower() for number in body for word in lines[number].split()}
    if taken & {"probe_r", "vprobe", "iprobe"}:
        raise LoopError(f"subcircuit {subckt} already uses a probe name")
    for number in hits:
        words = lines[number].split()
        if terminal < 1 or terminal >= len(words) or words[terminal].lower() != net.lower():
            raise LoopError(f"terminal {terminal} of {words[0]} in {subckt} is not on net {net}: {lines[number].strip()}")
        words[terminal] = "probe_r"
        lines[number] = " ".join(words)
    lines[hits[-1] + 1:hits[-1] + 1] = [f"vprobe {net} probe_r dc 0 ac 1", "iprobe 0 probe_r dc 0 ac 0"]
    return "\n".join(lines)


def probe_run(deck, subckt, element, terminal, net, folder, name, setup=()):
    """Run the two injections on deck (title-less, no .end) broken at the given place; return f, vR, ib.
    setup: control lines run first (they may move the operating point, as pa_fs does)."""
    text = split(deck, subckt, element, terminal, net)
    where = instance_path(cards(text), subckt)
    folder = Path(folder).resolve()
    data = [folder / f"loop_{name}_{run}.txt" for run in (1, 2)]
    for path in data:
        path.unlink(missing_ok=True)
    control = [".control", *setup, "set wr_singlescale", f"ac {SWEEP}", f"wrdata {data[0]} v({where}.probe_r)",
               f"alter @v.{where}.vprobe[acmag]=0", f"alter @i.{where}.iprobe[acmag]=1", f"ac {SWEEP}",
               f"wrdata {data[1]} v.{where}.vprobe#branch", ".endc", ".end"]
    spice = folder / f"loop_{name}.sp"
    spice.write_text(f"* loop bench: {name}, broken at {subckt}/{element} terminal {terminal} ({net})\n" + text + "\n"
                     + "\n".join(control) + "\n")
    done = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"loop_{name}.log").write_text(log)
    if done.returncode or ERROR.search(log) or not all(path.exists() for path in data):
        bad = ERROR.search(log)
        raise LoopError(f"ngspice failed on {spice} ({bad[0] if bad else f'exit {done.returncode}'}); see its .log")
    one, two = (np.loadtxt(path, ndmin=2) for path in data)
    if one.shape != (POINTS, 3) or two.shape != (POINTS, 3) or not np.all(np.isfinite(one)) or not np.all(np.isfinite(two)) \
            or not np.array_equal(one[:, 0], two[:, 0]):
        raise LoopError(f"{data[0]}, {data[1]}: {one.shape} and {two.shape} values, not {POINTS} finite frequencies of one sweep")
    return one[:, 0], one[:, 1] + 1j * one[:, 2], two[:, 1] + 1j * two[:, 2]


def loop_gain(vr, ib):
    """T from run 1's v(probe_r) and run 2's i(vprobe): (Tv Ti - 1) / (Tv + Ti + 2) times vR iR over itself."""
    vl, il, ir = vr + 1, -ib, 1 + ib
    return (-vl * il - vr * ir) / (-vl * ir + vr * il + 2 * vr * ir)


def margins(f, t):
    """Phase margin (deg), unity-gain frequency (Hz) and gain margin (dB, None if the phase never
    reaches -180 deg above the crossover) of the negative-feedback loop gain t over frequencies f."""
    mag = np.abs(t)
    if not np.all(np.isfinite(t)) or np.any(mag == 0):
        raise LoopError("T is not finite")
    if mag[0] <= 1:
        raise LoopError(f"|T| = {mag[0]:.3g} at {f[0]:.3g} Hz: no loop gain (|T| < 1, or the probe faces the wrong way)")
    if t[0].real <= 0:
        raise LoopError(f"T = {t[0]:.3g} at {f[0]:.3g} Hz: positive feedback (or the probe faces the wrong way)")
    above = mag > 1
    cross = np.flatnonzero(above[:-1] != above[1:])
    if len(cross) != 1:
        where = ", ".join(f"{f[i]:.3g} Hz" for i in cross)
        raise LoopError(f"|T| crosses 1 {len(cross)} times ({where or f'|T| > 1 up to {f[-1]:.3g} Hz'})")
    i = cross[0]
    # A loop whose phase turns a whole circle below the crossover (a resonance in its feedback path)
    # leaves the unwrapped phase 360 deg off there, so the phase is shifted to lie within -360..0 deg
    # at the crossing before the margins are read; a phase just past -180 deg stays there and reads
    # as a negative margin.
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.ceil(phase[i] / 360)
    logm, logf = np.log10(mag), np.log10(f)
    w = logm[i] / (logm[i] - logm[i + 1])
    ugf = 10 ** (logf[i] + w * (logf[i + 1] - logf[i]))
    pm = 180 + phase[i] + w * (phase[i + 1] - phase[i])
    turn = [k for k in range(i, len(f) - 1) if phase[k] > -180 >= phase[k + 1]]
    gm = None
    if turn:
        k = turn[0]
        w = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gm = -20 * (logm[k] + w * (logm[k + 1] - logm[k]))
    return pm, ugf, gm


def low_frequency_gain_db(t):
    """|T| in dB at the sweep's first point (10 Hz): the loop's low-frequency gain, which the rows
    hold to a least value for each loop (a loop with |T| = 1.3 has a phase margin, and no gain)."""
    return float(20 * np.log10(np.abs(t[0])))


def gain_at(f, t, freq):
    """|T| in dB at freq (log-interpolated between the sweep's points)."""
    if not f[0] <= freq <= f[-1]:
        raise LoopError(f"{freq:g} Hz is outside the sweep")
    return float(np.interp(np.log10(freq), np.log10(f), 20 * np.log10(np.abs(t))))


def bottom_setup(drop):
    """Control lines that hold PA `drop` volts under its rest by a DC current into IN (source ifs,
    which the deck adds): a secant search on the operating point, four steps, then a check printed
    as held_drop_mv. Values pass between operating points (each its own plot) as variables."""
    lines = ["op", "let v_ = v(xdut.pa)", "set pa_rest = $&v_", "set i_a = 0", "set pa_a = $&v_", "set i_b = 50e-9",
             f"let v_ = v_ - {drop}", "set pa_want = $&v_"]
    for _ in range(4):
        lines += ["alter ifs dc = $i_b", "op", "let pa_b = v(xdut.pa)",
                  "let i_c = $i_b + ($pa_want - pa_b) * ($i_b - $i_a) / (pa_b - $pa_a)",
                  "set i_a = $i_b", "set pa_a = $&pa_b", "set i_b = $&i_c"]
    lines += ["alter ifs dc = $i_b", "op", "let pa_drop_mv = 1000 * ($pa_rest - v(xdut.pa))", "let ifs_na = 1e9 * $i_b",
              'echo "held_drop_mv = $&pa_drop_mv"', 'echo "held_current_na = $&ifs_na"']
    return lines


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CDET") if name not in os.environ]
    if missing:
        sys.exit(f"loop.py: {' '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    runs = [((*one, None), "neg") for one in LOOPS] + [((*one, None), "pos") for one in POSITIVE] + \
        [(one, "fs") for one in LOOPS_AT_BOTTOM]
    for (name, rng, *where, drop_v), kind in runs:
        try:
            extra, setup = (), ()
            if kind == "fs":
                extra, setup = ("ifs 0 in dc 0",), bottom_setup(drop_v)
            deck = channel_deck(rng, extra=extra)
            f, vr, ib = probe_run(deck, *where, folder, name, setup)
            t = loop_gain(vr, ib)
            if kind == "pos":
                peak = 20 * np.log10(np.max(np.abs(t)))
                print(f"tmax_{name}_db = {peak:.3f}")
                if peak >= 0:
                    raise LoopError(f"the positive loop's gain reaches {peak:.2f} dB")
                continue
            if kind == "fs":
                log = (folder / f"loop_{name}.log").read_text()
                drop = [float(v) for v in re.findall(r"^held_drop_mv = (\S+)", log, re.M)]
                if len(drop) != 1 or abs(drop[0] - 1000 * drop_v) > 1:
                    raise LoopError(f"PA was not held {1000 * drop_v:g} mV under its rest (drop {drop})")
                print(f"{name}_drop_mv = {drop[0]:.2f}\n{name.replace('pa_', 'pa_gain_')}_db = {gain_at(f, t, FREQ_DC):.3f}")
                continue
            print(f"lf_{name}_db = {low_frequency_gain_db(t):.3f}")
            pm, ugf, gm = margins(f, t)
            if name in ("high", "low"):
                if gm is None:
                    raise LoopError("the phase never reaches -180 deg up to 10 GHz, so there is no gain margin")
                print(f"pm_{name}_deg = {pm:.3f}\nugf_{name}_mhz = {ugf / 1e6:.4f}\ngm_{name}_db = {gm:.3f}")
                if name == "high":
                    print(f"pa_gain_rest_db = {gain_at(f, t, FREQ_DC):.3f}")
            else:
                print(f"pm_aux_deg = {pm:.3f}\npm_{name}_deg = {pm:.3f}\nugf_{name}_mhz = {ugf / 1e6:.4f}")
        except (LoopError, OSError) as error:
            failed.append(f"loop {name}: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
