#!/usr/bin/env python3
"""The preamplifier loop's phase margins (high and low range) on a core extracted with resistance.

    python3 tools/rc_loop.py       (a command bench, from the project root: make extract-rc runs it)

Environment as for benches/loop.py: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CDET.

benches/loop.py breaks the preamp loop at the input device's gate, finding its fingers by their
(drain, gate, source) nets. In a resistance extraction (parasitics = "rc") each finger's drain and
source are nodes of their own on the wire's resistor network (Magic names them NET__SUFFIX, such as
xpre_x__a_1068_n137196t118), so that search finds no device. Here the input device's pieces are the
MOS pieces of csa_core whose nets, with Magic's suffix taken off, are drain xpre_x, gate in and source
vss (drain and source either way round). Their gates must all be on one node: the break then moves
every gate from that node to the probe, as benches/loop.py does on the C-only core, and is exact.
Gates on more than one node stop it (a single probe would join them). The two injections, T and the
margins are benches/loop.py's own (probe_run, loop_gain, margins), unchanged: only where the probe
goes is written here. Prints pm_high_deg, pm_low_deg, ugf_*_mhz, gm_*_db and lf_*_db; exit 1 when a
run fails or the probe cannot be placed.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from netlist import CORE, MOS, NetlistError, blocks, cards, channel_deck, nodes  # noqa: E402

INPUT = ("xpre_x", "in", "vss")   # the input device's drain, gate and source nets, as loop.LOOPS names them


def base(net):
    """A net of the extraction without Magic's resistance-node suffix: IN__label2xt17 -> in."""
    return net.split("__", 1)[0].lower()


def split_rc(text, subckt, match, terminal, net):
    """The netlist text with the probe between the one node that holds the gates of the MOS pieces named
    by match (drain, gate, source base nets) and those gates. The arguments are loop.split's: terminal
    must be 2 (the gate) and net the gate's base net."""
    if terminal != 2 or not isinstance(match, tuple) or base(net) != match[1]:
        raise NetlistError(f"only a break at a MOS gate is placed here, not terminal {terminal} on {net}")
    lines = cards(text)
    spans = blocks(lines)
    if subckt.lower() not in spans:
        raise NetlistError(f"no subcircuit {subckt} in the netlist")
    first, last = spans[subckt.lower()]
    hits, gates = [], set()
    for number in range(first + 1, last):
        words = lines[number].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        terms, model = nodes(words)
        if not model or model.lower() not in MOS:
            continue
        if len(terms) != 4:
            raise NetlistError(f"MOS {words[0]} has {len(terms)} nodes, not 4: {lines[number].strip()}")
        d, g, s = (base(t) for t in terms[:3])
        if g == match[1] and {d, s} == {match[0], match[2]}:
            hits.append(number)
            gates.add(terms[1])
    if not hits:
        raise NetlistError(f"no MOS with drain, gate, source on {', '.join(match)} in subcircuit {subckt}")
    if len(gates) != 1:
        raise NetlistError(f"the {len(hits)} pieces' gates are on {len(gates)} nodes ({', '.join(sorted(gates))}): "
                           "one probe would join them")
    node = gates.pop()
    body = range(first + 1, last)
    if {w.lower() for n in body for w in lines[n].split()} & {"probe_r", "vprobe", "iprobe"}:
        raise NetlistError(f"subcircuit {subckt} already uses a probe name")
    for number in hits:
        words = lines[number].split()
        words[2] = "probe_r"
        lines[number] = " ".join(words)
    lines[hits[-1] + 1:hits[-1] + 1] = [f"vprobe {node} probe_r dc 0 ac 1", "iprobe 0 probe_r dc 0 ac 0"]
    return "\n".join(lines)


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CDET") if name not in os.environ]
    if missing:
        sys.exit(f"rc_loop.py: {' '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    loop.split = split_rc           # probe_run places its probe through loop.split
    failed = []
    for name, rng in (("high", 0), ("low", 1)):
        try:
            f, vr, ib = loop.probe_run(channel_deck(rng), CORE, INPUT, 2, "in", folder, name)
            t = loop.loop_gain(vr, ib)
            pm, ugf, gm = loop.margins(f, t)
            if gm is None:
                raise NetlistError("the phase never reaches -180 deg up to 10 GHz, so there is no gain margin")
            print(f"lf_{name}_db = {loop.low_frequency_gain_db(t):.3f}\npm_{name}_deg = {pm:.3f}\n"
                  f"ugf_{name}_mhz = {ugf / 1e6:.4f}\ngm_{name}_db = {gm:.3f}")
        except (NetlistError, OSError) as error:
            failed.append(f"rc_loop {name}: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
