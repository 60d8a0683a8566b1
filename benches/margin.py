#!/usr/bin/env python3
"""groupstrip margin bench: every MOS of the channel that is meant to be saturated, with its margin
Vds - Vdsat (the model's vdss) at rest and through a full-scale pulse, in each range.

    python3 benches/margin.py        (from the project root, as signoff runs it)

Environment as benches/loop.py (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CDET). For each
range one transient of the whole channel: at rest until 2 us, then a full-scale hit (100 fC in the
high range, 400 fC in the low), read to 1 us after it with at most 1 ns steps. Each device's margin
is the least of |vds| - |vdss| over the rest point (1.9 us) and that window, from the model's own
operating-point outputs saved through the run. The core is flat (benches/netlist.py), so a device is
found by its nets and the bench runs unchanged on the extracted core.

Not meant to be saturated, so left out: devices whose gate is on VG, on RANGE or on a net of the
feedback array (the idle units' gate line and the range logic's lines: triode resistors, switches,
logic gates and the delay), the replica servo's enable switch (by its nets), diode-connected devices (saturated by their connection; in weak inversion
their vgs can sit under the model's vdss floor of 4 to 5 Ut, which reads as a false negative
margin), and the bias block's start-up devices (off once it has started). The
model's vdss is already 4 to 5 Ut in weak inversion, so a margin of zero there is still a working
device (design review, finding R22).

Prints margin_min_mv (the least over every device, both ranges and both times), margin_rest_mv (the
least at rest), and a line naming the worst device; writes margins.md (every device, both ranges) in
SIGNOFF_DIR. Exits 1 when a run fails or a device's values are missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import CORE, ERROR, MOS, NetlistError, blocks, cards, channel_deck, instance_paths, nodes, same_device  # noqa: E402

HIT = 2e-6
WINDOW = 1e-6
REST = 1.9e-6
FULL_SCALE = {0: 100e-15, 1: 400e-15}
# devices of the flat core that are not meant to be saturated, by their gate net (lower case): on VG
# (the feedback and replica units, triode resistors), on RANGE, or on any net of the feedback array
# (xfb_*: the idle units' gate line vgl and the range logic's lines; its switches, gates and delay)
TRIODE_GATES = {"vg", "range"}
LOGIC_PREFIX = "xfb_"
# and one by its nets (drain, gate, source; drain and source either way round): the replica servo's
# enable switch MEN, in triode by design (it feeds the second stage once the pull-up's bias is up)
SWITCHES = [("xrep_s2", "xrep_vbpr", "vdd")]
# devices of blocks that stay schematic and are off in normal operation: the bias block's start-up
OFF = {("bias", "xms1"), ("bias", "xms2"), ("bias", "xms3")}


class MarginError(Exception):
    pass


def saturated_devices(text):
    """(path of the instance that holds it, element name, block (and its instance where the
    block is used more than once), (d, g, s), model) of every MOS of the
    channel meant to be saturated: the flat core's by their gate nets, the other blocks' by name."""
    lines = cards(text)
    spans = blocks(lines)
    found = []
    for sub in spans:
        if sub in ("channel",):
            continue
        first, last = spans[sub]
        for number in range(first + 1, last):
            words = lines[number].split()
            if not words or words[0].startswith(("*", ".")):
                continue
            terms, model = nodes(words)
            if not model or model.lower() not in MOS:
                continue
            d, g, s = (t.lower() for t in terms[:3])
            if sub == CORE and (g in TRIODE_GATES or g.startswith(LOGIC_PREFIX)
                                or any(same_device(terms, nets) for nets in SWITCHES)):
                continue
            if g in (d, s):
                continue        # a diode (drain or, as an extraction may write it, source on the gate):
                                # saturated by its connection (its vds is its vgs)
            if (sub, words[0].lower()) in OFF:
                continue
            # every instance (the op-amp is used twice); none for the leaves under a flat core
            for path in instance_paths(lines, sub):
                found.append((path, words[0].lower(), sub if path.count(".") < 2 else f"{sub} {path.split('.')[-1]}",
                              (d, g, s), model.lower()))
    return found


def deck_for(rng, devices_, data):
    """The channel deck of range rng with the hit, saving each device's vds and vdss."""
    q = FULL_SCALE[rng]
    extra = [f"idet 0 in pwl(0 0 {HIT} 0 {HIT + 1e-9} {q / 4e-9} {HIT + 4e-9} {q / 4e-9} {HIT + 5e-9} 0)"]
    text = channel_deck(rng, extra=extra)
    vectors = []
    for path, name, _, _, model in devices_:
        inner = "n" + model
        vectors += [f"@n.{path}.{name}.{inner}[vds]", f"@n.{path}.{name}.{inner}[vdss]"]
    control = [".control", "save " + " ".join(vectors), f"tran 0.5n {HIT + WINDOW} 0 1n",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]
    return text + "\n" + "\n".join(control) + "\n"


def read_table(path, count):
    """The run's table: a header of names, then rows of time and values (ngspice's wrdata with one
    scale): returns time (n) and values (n, count)."""
    rows = path.read_text().split("\n")
    head = rows[0].split()
    try:
        table = np.loadtxt(rows[1:], ndmin=2) if len(rows) > 1 else np.zeros((0, 0))
    except ValueError as error:
        raise MarginError(f"{path}: {error}") from None
    if len(head) != count + 1 or table.shape[1:] != (count + 1,) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise MarginError(f"{path}: {len(head)} names and {table.shape} values, not time and {count} finite columns")
    return table[:, 0], table[:, 1:]


def margins(time, values, rest=REST, hit=HIT):
    """Per device (pairs of columns vds, vdss): the margin |vds| - |vdss| at the rest point (the last
    sample at or before `rest`) and the least through the pulse window (samples at or after `hit`).
    Returns two arrays, in mV."""
    if values.shape[1] % 2:
        raise MarginError("vds and vdss do not come in pairs")
    before = np.flatnonzero(time <= rest)
    window = time >= hit
    if not len(before) or time[before[-1]] < rest - 0.1e-6:
        raise MarginError(f"no sample within 0.1 us before the rest point {rest:g} s")
    if window.sum() < 10:
        raise MarginError(f"only {window.sum()} points in the pulse window")
    margin = 1000 * (np.abs(values[:, 0::2]) - np.abs(values[:, 1::2]))
    return margin[before[-1]], margin[window].min(axis=0)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CDET") if name not in os.environ]
    if missing:
        sys.exit(f"margin.py: {' '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rows, worst = [], None
    try:
        for rng in (0, 1):
            text = channel_deck(rng)
            devices_ = saturated_devices(text)
            if len(devices_) < 20:
                raise MarginError(f"only {len(devices_)} devices found to check")
            name = f"margin_{'high' if rng == 0 else 'low'}"
            data = folder / f"{name}.txt"
            data.unlink(missing_ok=True)
            spice = folder / f"{name}.sp"
            spice.write_text(f"* margin bench, {name}\n" + deck_for(rng, devices_, data))
            done = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
            log = done.stdout + done.stderr
            (folder / f"{name}.log").write_text(log)
            if done.returncode or ERROR.search(log):
                bad = ERROR.search(log)
                raise MarginError(f"ngspice failed on {spice} ({bad[0] if bad else f'exit {done.returncode}'})")
            time, values = read_table(data, 2 * len(devices_))
            at_rest, through = margins(time, values)
            for (path, dev, sub, nets, _), r, p in zip(devices_, at_rest, through):
                rows.append((rng, sub, dev, nets, r, p))
    except (MarginError, NetlistError, OSError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    least = min(rows, key=lambda row: min(row[4], row[5]))
    print(f"margin_min_mv = {min(least[4], least[5]):.2f}")
    print(f"margin_rest_mv = {min(row[4] for row in rows):.2f}")
    print(f"worst device: {least[1]}/{least[2]} (drain, gate, source {', '.join(least[3])}), "
          f"{'high' if least[0] == 0 else 'low'} range, {least[4]:.1f} mV at rest, {least[5]:.1f} mV through the pulse")
    # one line a device: the fingers that an extraction writes as devices of their own are joined
    # (same range, block and nets, drain and source either way round), keeping their least margins
    joined = {}
    for rng, sub, dev, (d, g, s), r, p in rows:
        key = (rng, sub, g, tuple(sorted((d, s))))
        name, nets, count, least_r, least_p = joined.get(key, (dev, (d, g, s), 0, r, p))
        joined[key] = (name, nets, count + 1, min(least_r, r), min(least_p, p))
    table = ["| range | block | device (pieces) | drain, gate, source | at rest (mV) | least through the pulse (mV) |",
             "|---|---|---|---|---|---|"]
    for (rng, sub, _, _), (dev, nets, count, r, p) in sorted(joined.items(), key=lambda item: min(item[1][3], item[1][4])):
        table.append(f"| {'high' if rng == 0 else 'low'} | {sub} | {dev} ({count}) | {', '.join(nets)} | {r:.1f} | {p:.1f} |")
    (folder / "margins.md").write_text("\n".join(table) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
