"""groupstrip: reading the channel's netlist text, for the benches that are commands (loop, coreloop, margin).

The drawn core csa_core comes to a bench in one of two forms through $SIGNOFF_NETLIST: as the leaves
preamp, fbarray and replica (schematic; the level spice/csa_core.spice joins them), or as one flat
subcircuit csa_core (signoff's extraction: devices renumbered, a child's net xrep/a named xrep_a).
flat_core() turns the first form into the second, so that a bench finds the core's devices by their
nets, never by their names, and runs unchanged on either. The channel's other blocks stay schematic
and keep their hierarchy. The design files are never changed: a bench works on copies of the text.
"""

import os
import re
from pathlib import Path

LEVELS = ["spice/csa_core.spice", "spice/shaper.spice", "spice/channel.spice"]
HARNESS = "benches/channel_tb.inc"
CORE = "csa_core"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such command|is not a valid .* line|^Undefined parameter|^Too (few|many) parameters"
                   r"|could not find a valid modelname", re.M)


class NetlistError(Exception):
    pass


def cards(text):
    """The netlist's lines, continuation lines (+) joined to their card (the + line left empty)."""
    out, last = [], None
    for line in text.split("\n"):
        if line.startswith("+") and last is not None:
            out[last] += " " + line[1:]
            out.append("")
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(out)
        out.append(line)
    return out


def blocks(lines):
    """{subckt name: (first line, .ends line)}, checking that every .subckt is closed and defined once."""
    found, start = {}, None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            if start is not None or len(words) < 2:
                raise NetlistError(f"garbled netlist: .subckt without .ends before line {number + 1}: {line.strip()}")
            start = (words[1], number)
        elif words[:1] == [".ends"]:
            if start is None:
                raise NetlistError(f"garbled netlist: .ends without .subckt at line {number + 1}")
            if start[0] in found:
                raise NetlistError(f"subcircuit {start[0]} is defined twice")
            found[start[0]], start = (start[1], number), None
    if start is not None:
        raise NetlistError(f"garbled netlist: .subckt {start[0]} has no .ends")
    return found


def nodes(words):
    """The node words of an element card: X instances and MOS/subckt-model devices end with their
    subcircuit or model name, then parameters; R, C, V, I, E cards keep their first nodes."""
    plain = [word for word in words[1:] if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return plain[:-1], plain[-1]
    count = {"r": 2, "c": 2, "v": 2, "i": 2, "l": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2, "m": 4}.get(kind)
    if count is None:
        raise NetlistError(f"element {words[0]}: kind {kind!r} is not read here")
    return plain[:count], None


def flatten(text, name):
    """The text with subcircuit `name` made flat: each instance of a subcircuit defined in the text is
    written out in place, its internal nets and element names given the instance's name as a prefix
    (xpre/x is xpre_x, as the extraction names it), its ports joined to the instance's nets."""
    lines = cards(text)
    spans = blocks(lines)
    name = name.lower()
    if name not in spans:
        raise NetlistError(f"no subcircuit {name} in the netlist")

    def body(sub):
        first, last = spans[sub]
        head = lines[first].split()
        ports = [word.lower() for word in head[2:] if "=" not in word]
        return ports, [line for line in lines[first + 1:last] if line.strip() and not line.lstrip().startswith("*")]

    def expand(sub, prefix, netmap, seen):
        ports, cards_ = body(sub)
        out = []
        for card in cards_:
            words = card.split()
            if words[0].startswith("."):
                raise NetlistError(f"subcircuit {sub}: {words[0]} inside a subcircuit is not read here")
            terms, model = nodes(words)
            mapped = [netmap.get(t.lower(), f"{prefix}{t.lower()}" if prefix else t) for t in terms]
            if words[0][0].lower() == "x" and model.lower() in spans:
                if model.lower() in seen:
                    raise NetlistError(f"subcircuit {model} instantiates itself")
                child_ports, _ = body(model.lower())
                if len(child_ports) != len(mapped):
                    raise NetlistError(f"{words[0]} in {sub}: {len(mapped)} nodes for the {len(child_ports)} ports of {model}")
                child = f"{prefix}{words[0].lower()}_"
                out += expand(model.lower(), child, dict(zip(child_ports, mapped)), seen | {model.lower()})
                continue
            rename = words[0] if not prefix else f"{words[0]}_{prefix.rstrip('_')}"
            rest = words[1 + len(terms):]
            out.append(" ".join([rename, *mapped, *rest]))
        return out

    first, last = spans[name]
    ports, _ = body(name)
    flat = [lines[first]] + expand(name, "", {}, frozenset({name})) + [lines[last]]
    return "\n".join(lines[:first] + flat + lines[last + 1:])


def same_device(terms, match):
    """Whether a MOS with these terminals is the one named by (drain, gate, source): the gate alike,
    drain and source either way round (an extraction does not know which is which)."""
    d, g, s = (word.lower() for word in terms[:3])
    md, mg, ms = (word.lower() for word in match)
    return g == mg and {d, s} == {md, ms} and (d == md or d == ms)


def devices(text, sub, match):
    """Line numbers (in cards(text)) of the elements of subcircuit `sub` that `match` names: an element
    name (str), or a MOS by its (drain, gate, source) nets (tuple), which survives extraction: every
    finger the extraction made a device of its own, drain and source either way round."""
    lines = cards(text)
    spans = blocks(lines)
    if sub.lower() not in spans:
        raise NetlistError(f"no subcircuit {sub} in the netlist")
    first, last = spans[sub.lower()]
    found = []
    for number in range(first + 1, last):
        words = lines[number].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if isinstance(match, str):
            if words[0].lower() == match.lower():
                found.append(number)
            continue
        terms, model = nodes(words)
        if model and model.lower() in MOS and same_device(terms, match):
            found.append(number)
    return found


def instance_paths(lines, subckt):
    """Every hierarchical path (x1.x2) from the top level to an instance of subckt."""
    spans = blocks(lines)
    inside = {number: name for name, (a, b) in spans.items() for number in range(a, b + 1)}

    def children(name):
        for number, line in enumerate(lines):
            words = line.lower().split()
            if inside.get(number) == name and words and words[0][0] == "x":
                words = [word for word in words if "=" not in word]
                if words[-1] in spans:
                    yield words[0], words[-1]

    def paths(name, seen):
        for instance, child in children(name):
            if child == subckt.lower():
                yield instance
            elif child not in seen:
                yield from (f"{instance}.{rest}" for rest in paths(child, seen | {child}))

    return list(paths(None, frozenset()))


def instance_path(lines, subckt):
    """The one hierarchical path (x1.x2) from the top level to the one instance of subckt."""
    found = instance_paths(lines, subckt)
    if len(found) != 1:
        raise NetlistError(f"subcircuit {subckt} is instantiated {len(found)} times from the top level; a probe needs exactly one")
    return found[0]


def strip_includes(text, path):
    """A level's or the harness's text without its includes of build/*.spice and of the levels."""
    def one(match):
        target = os.path.normpath(Path(path).parent / match[1].strip("'\""))
        if re.fullmatch(r"build/\w+\.spice", target) or target in LEVELS:
            return ""
        raise NetlistError(f"{path}: unexpected include {match[1]}")
    return re.sub(r"(?im)^\.inc\w*\s+(\S+)[ \t]*$", one, text)


# The command benches (loop, coreloop, margin) integrate with gear, not the harness's trapezoidal
# rule: their figures come from operating points and AC runs, and where ngspice's operating point
# fails (the slow and cold corners) its transient fallback with the trapezoidal rule stopped on a
# too small timestep (loop bench, vg loop, ss_fastpass), with gear it settles.
METHOD = "gear"


def channel_deck(rng, netlist_text=None, extra=()):
    """The channel in its harness, RANGE at rng (0 or 1), as a deck body: signoff's header, its
    netlist (csa_core from there when it is extracted, else the level joins the leaves), the levels
    and the harness (its integration method set to METHOD), with csa_core made flat. `extra` lines
    go before the end."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = netlist_text if netlist_text is not None else Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drawn = CORE in blocks(cards(netlist))
    parts = [header]
    if not re.search(r"(?im)^\.param\b.*\bcdet\s*=", header):
        parts.append(f".param cdet={os.environ['SIGNOFF_CDET']}")
    parts.append(netlist)
    parts += [strip_includes(Path(name).read_text(), name) for name in LEVELS + [HARNESS]
              if not (drawn and name == LEVELS[0])]
    if not re.search(r"(?im)^\.option.*\bmethod=\w+", parts[-1]):
        raise NetlistError(f"{HARNESS}: no .option method= line to set")
    parts[-1] = re.sub(r"(?im)^(\.?option\b.*\bmethod=)\w+", rf"\g<1>{METHOD}", parts[-1])
    parts += ["vdd vdd 0 {vdd}", f"vrng rsrc 0 {'{vdd}' if rng else 0}", *extra]
    text = re.sub(r"(?im)^\.end[ \t]*$", "", "\n".join(parts))
    return flatten(text, CORE)
