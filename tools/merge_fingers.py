#!/usr/bin/env python3
"""Join the fingers of each MOS in an extracted netlist into one device, keeping every wire capacitor.

    tools/merge_fingers.py EXTRACTED.spice OUT.spice

Magic's extraction writes each finger of a multi-finger transistor as a device of its own (the input
device's 75 fingers are 75 devices), drain and source either way round, which makes the channel's
runs several times slower than the schematic's. Fingers in parallel are one transistor: this writes
each set of MOS pieces of one model and length whose gate and bulk are on the same nets and whose
drain and source are on the same two nets (either way round) as one device, its w the sum of theirs,
its ng the sum of their fingers, and its ad, as, pd and ps the sums of theirs (so the junctions are
those drawn). Devices with an m other than 1, or pieces of one set with other parameters that
differ, stop it (exit 1): a merge it cannot do exactly is never guessed. Capacitors, resistors and
every other line are written unchanged. The result is the netlist that the channel's configuration
names as the core's extraction (cell key `extracted`); signoff checks that it matches the schematic.

Joined fingers carry less gate charge in the kit's model (a device written with ng > 1 and
pre_layout=0: a 40/0.13 um NMOS of 4 fingers releases 37.8 fC as one device and 52.5 fC as four
for a 1.2 V gate step at tt), so figures of switched charge on the joined netlist read low.
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number (1.9p, 10.04u, 2e-6) as a float."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * UNIT.get(match[2] or "", 1.0)


def shown(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist text with each set of parallel MOS pieces joined; returns (text, pieces, devices)."""
    lines = text.split("\n")
    out, groups, order = [], {}, []
    pieces = 0
    for line in lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if not words or words[0][0].lower() != "x" or len(plain) < 5 or plain[4].lower() not in MOS:
            out.append(line)
            continue
        if any(word.startswith("+") for word in words) or line.rstrip().endswith("\\"):
            raise MergeError(f"continued MOS card is not read here: {line}")
        d, g, s, b, model = plain[:5]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        if number(params.get("m", "1")) != 1:
            raise MergeError(f"{words[0]}: m={params['m']} (only m=1 is joined)")
        key = (model.lower(), g.lower(), b.lower(), frozenset((d.lower(), s.lower())), params.get("l", ""))
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "g": g, "s": s, "b": b, "model": model, "params": dict(params),
                           "sums": {k: 0.0 for k in SUMMED}, "ng": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        same = {k: v for k, v in params.items() if k not in SUMMED + ("ng",)}
        first = {k: v for k, v in group["params"].items() if k not in SUMMED + ("ng",)}
        if same != first:
            raise MergeError(f"{words[0]}: parameters {same} differ from {group['name']}'s {first}")
        for k in SUMMED:
            if k in params:
                group["sums"][k] += number(params[k])
            elif k == "w":
                raise MergeError(f"{words[0]}: no w")
        group["ng"] += int(number(params.get("ng", "1")))
        pieces += 1
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for k in SUMMED:
            if k in params:
                params[k] = shown(group["sums"][k])
        params["ng"] = str(group["ng"])
        text_out.append(" ".join([group["name"], group["d"], group["g"], group["s"], group["b"], group["model"],
                                  *(f"{k}={v}" for k, v in params.items())]))
    return "\n".join(text_out), pieces, len(order)


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        text = Path(argv[0]).read_text()
        if ".subckt" not in text.lower():
            raise MergeError(f"{argv[0]}: no subcircuit")
        merged, pieces, devices = merge(text)
        if devices == 0:
            raise MergeError(f"{argv[0]}: no MOS device")
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(f"* Generated by tools/merge_fingers.py from {argv[0]}: {pieces} MOS pieces joined into "
                             f"{devices} devices; every other line as it was.\n" + merged)
    print(f"merge_fingers: {pieces} MOS pieces -> {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
