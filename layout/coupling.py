"""Sums the wiring capacitance between the feedback array's logic nets and IN, PA and SVG in an
extraction of csa_core (signoff extract: build/extracted/csa_core.spice).

    python3 layout/coupling.py EXTRACTED [LIMIT_fF]      # LIMIT_fF 0.5 if not given

The logic nets are the nets named xfb_* but the units' gate line (xfb_vgl) and the inner nodes of
the FET units (xfb_mf0_1, xfb_mp1_4, ...); the units' plates and nodes carry names by place
(net_...), so they are none. Each C element between two nets adds to that pair, in either order.
A RANGE edge swings the logic nets over the whole supply: 1 fF to IN puts 1.2 fC on it.
Prints one line a logic net (fF to IN, PA, SVG). Exit 0 when every logic net is under LIMIT to IN
and to PA, 1 when one is not (listed), 2 when the file cannot be judged: missing, a C line it
cannot read, no logic net, or IN or PA on no C element.
"""
import re
import sys

ENDS = ("IN", "PA", "SVG")
UNITS = re.compile(r"xfb_(vgl|m[a-z]+\d+_\d+)", re.I)
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Unjudgeable(Exception):
    pass


def farads(text):
    """A SPICE capacitance (5.5e-15, 5.5f, 0.1p) in F."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)f?", text.strip().lower())
    if m is None:
        raise Unjudgeable(f"coupling: cannot read the capacitance {text}")
    return float(m[1]) * SCALE[m[2]]


def couplings(path):
    """{(net, end): F} for every logic net and each of IN, PA, SVG (0 where no C joins them)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise Unjudgeable(f"coupling: cannot read {path}: {e.strerror}")
    pair, seen = {}, set()
    for line in lines:
        t = line.split()
        if not t or t[0][0] not in "Cc":
            continue
        if len(t) < 4:
            raise Unjudgeable(f"coupling: cannot read the line: {line}")
        a, b, c = t[1], t[2], farads(t[3])
        seen.update((a, b))
        key = tuple(sorted((a, b)))
        pair[key] = pair.get(key, 0.0) + c
    logic = sorted(n for n in seen if n.lower().startswith("xfb_") and not UNITS.fullmatch(n))
    if not logic:
        raise Unjudgeable(f"coupling: no logic net (xfb_*) on any C element of {path}")
    for end in ("IN", "PA"):
        if end not in seen:
            raise Unjudgeable(f"coupling: {end} is on no C element of {path}")
    return {(n, e): pair.get(tuple(sorted((n, e))), 0.0) for n in logic for e in ENDS}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        limit = float(argv[2]) if len(argv) == 3 else 0.5
        found = couplings(argv[1])
    except (Unjudgeable, ValueError) as e:
        print(e, file=sys.stderr)
        return 2
    over = []
    for net in sorted({n for n, _ in found}):
        f = {e: found[net, e] * 1e15 for e in ENDS}
        print(f"coupling: {net} IN {f['IN']:.2f} fF PA {f['PA']:.2f} fF SVG {f['SVG']:.2f} fF")
        over += [f"{net} to {e} {f[e]:.2f} fF" for e in ("IN", "PA") if f[e] >= limit]
    print(f"coupling: {len(over)} of {2 * len(found) // 3} logic net to IN or PA couplings at {limit} fF or more"
          + (": " + ", ".join(over) if over else ""))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
