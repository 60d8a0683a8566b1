"""Finds the nets of a netlist that have no DC path to a port: a net that only capacitors (or gates,
or nothing) reach floats at DC, and ngspice's operating point on it is singular.

    python3 layout/dc_paths.py NETLIST [SUBCKT]      # SUBCKT: the netlist's last .subckt if not given

Reads SPICE as Magic's extraction (signoff extract) and xschem write it: .subckt/.ends, X instances
of the kit's devices or of other subcircuits in the file (flattened), C and R elements. The DC
paths it counts: a MOS's drain, source and body (channel and junctions; the gate is none), a
resistor's two ends (R, or an rppd's 1 and 2; its bn is capacitive). A net has a DC path if these
join it to a port of SUBCKT or to ground (0). Exit 0 when every net has one, 1 when some net has
none (each listed with what it reaches), 2 when the netlist cannot be judged: a missing file or
subcircuit, an element or a model it does not know, a line it cannot read.

A net held only through an R of 1 GOhm or more is noted, not failed: the extraction ties each
node that it leaves with nothing but wiring capacitance (an rppd's body) to ground by 1e15 Ohm.
"""
import re
import sys

# Terminals of each device: (the groups of terminals joined at DC, the number of terminals).
MODELS = {
    "sg13_lv_nmos": ([(0, 2, 3)], 4),    # d g s b: channel and junctions; gate 1 insulated
    "sg13_lv_pmos": ([(0, 2, 3)], 4),
    "cap_cmim": ([], 2),                  # PLUS MINUS
    "rppd": ([(0, 1)], 3),                # 1 2 bn: bn couples to the body by capacitance only
}
GROUND = {"0", "gnd"}
TIE = 1e9   # Ohm: an R this large holds a net for the matrix, not for the circuit


def ohms(text):
    """A SPICE resistance (1k, 1e15, 2.5meg) in Ohm."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)[a-z]*", text.strip().lower())
    if m is None:
        raise Unjudgeable(f"dc_paths: cannot read the resistance {text}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(m[1]) * scale[m[2]]


class Unjudgeable(Exception):
    pass


def read(path):
    """{subckt: (ports, [(kind, name, nodes, model)])} from a SPICE file; kind is 'X', 'C' or 'R'."""
    try:
        text = open(path).read()
    except OSError as e:
        raise Unjudgeable(f"dc_paths: cannot read {path}: {e.strerror}")
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise Unjudgeable(f"dc_paths: {path}:{n}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((n, raw))
    subckts, current = {}, None
    for n, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        plain = [w for w in words[1:] if "=" not in w]
        if key == ".subckt":
            if current is not None or not plain:
                raise Unjudgeable(f"dc_paths: {path}:{n}: cannot read: {line.strip()}")
            current = subckts[plain[0]] = (plain[1:], [])
        elif key == ".ends":
            if current is None:
                raise Unjudgeable(f"dc_paths: {path}:{n}: .ends outside a .subckt")
            current = None
        elif key in (".end", ".param", ".global", ".option", ".options"):
            continue
        elif current is None:
            raise Unjudgeable(f"dc_paths: {path}:{n}: an element outside a .subckt: {line.strip()}")
        elif key[0] == "x" and len(plain) >= 2:
            current[1].append(("X", words[0], plain[:-1], plain[-1]))
        elif key[0] in "cr" and len(plain) == 3:
            current[1].append((key[0].upper(), words[0], plain[:2], plain[2]))
        else:
            raise Unjudgeable(f"dc_paths: {path}:{n}: an element it cannot judge: {line.strip()}")
    if current is not None:
        raise Unjudgeable(f"dc_paths: {path}: a .subckt with no .ends")
    return subckts


def flatten(subckts, top):
    """The ports of top and its flat elements [(kind, name, nodes, model)]; net n of instance X1 is X1/n."""
    if top not in subckts:
        raise Unjudgeable(f"dc_paths: no .subckt {top}")
    out = []

    def walk(sub, prefix, nets, depth):
        if depth > 50:
            raise Unjudgeable(f"dc_paths: subcircuits nest deeper than 50 at {prefix}")
        for kind, name, nodes, model in subckts[sub][1]:
            nodes = [n if n.lower() in GROUND else nets.get(n, prefix + n) for n in nodes]
            if kind == "X" and model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(nodes):
                    raise Unjudgeable(f"dc_paths: {prefix}{name} gives {len(nodes)} nodes to {model}'s {len(ports)} ports")
                walk(model, prefix + name + "/", dict(zip(ports, nodes)), depth + 1)
            else:
                out.append((kind, prefix + name, nodes, model))

    walk(top, "", {p: p for p in subckts[top][0]}, 0)
    return subckts[top][0], out


def floating(ports, elements, ties=True):
    """{net: [what reaches it]} for each net with no DC path to a port or ground; with ties=False an
    R of TIE or more is no path."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def join(a, b):
        parent[find(a)] = find(b)

    reach = {}
    for kind, name, nodes, model in elements:
        if kind == "X":
            if model not in MODELS:
                raise Unjudgeable(f"dc_paths: {name}: no rule for the model {model}")
            groups, count = MODELS[model]
        else:
            path = kind == "R" and (ties or ohms(model) < TIE)
            groups, count = ([(0, 1)] if path else []), 2
        if len(nodes) != count:
            raise Unjudgeable(f"dc_paths: {name} ({model or kind}) has {len(nodes)} nodes, not {count}")
        for i, n in enumerate(nodes):
            find(n)
            reach.setdefault(n, []).append(f"{name}.{i + 1}")
        for g in groups:
            for i in g[1:]:
                join(nodes[g[0]], nodes[i])
    held = {find(p) for p in list(ports) + [n for n in parent if n.lower() in GROUND]}
    return {n: reach.get(n, []) for n in sorted(parent) if find(n) not in held}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[3], file=sys.stderr)
        return 2
    try:
        subckts = read(argv[1])
        if not subckts:
            raise Unjudgeable(f"dc_paths: no .subckt in {argv[1]}")
        top = argv[2] if len(argv) == 3 else list(subckts)[-1]
        ports, elements = flatten(subckts, top)
        if not elements:
            raise Unjudgeable(f"dc_paths: {top} holds no element")
        bad = floating(ports, elements)
        tied = floating(ports, elements, ties=False)
    except Unjudgeable as e:
        print(e, file=sys.stderr)
        return 2
    nets = {n for _, _, nodes, _ in elements for n in nodes}
    for net, what in tied.items():
        if net not in bad:
            print(f"dc_paths: note: {net} is held only through an R of 1 GOhm or more: {' '.join(what[:6])}")
    for net, what in bad.items():
        print(f"dc_paths: {net} has no DC path to a port: {' '.join(what[:6])}{' ...' if len(what) > 6 else ''}")
    print(f"dc_paths: {top}: {len(bad)} of {len(nets)} nets with no DC path ({len(elements)} elements)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
