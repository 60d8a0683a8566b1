#!/usr/bin/env python3
"""groupstrip coreloop bench: the preamplifier loop's phase margin on the drawn core's extraction.

    python3 benches/coreloop.py      (from the project root, as signoff runs it for signoff/csa_core.toml)

The core csa_core comes from $SIGNOFF_NETLIST alone (signoff's extracted netlist: one flat subcircuit,
each transistor's fingers joined into one device by tools/merge_fingers.py before it is simulated);
the rest of the channel around it (bias, shaper with its stage 1 holding SVG, output buffer) is the
schematic of the leaves that `make netlist` wrote into build/. The loop is broken at the input
device's gate, found by its nets (drain xpre_x, gate IN, source VSS), once in each range, exactly as
benches/loop.py does in the whole channel; prints pm_deg once a range (pm_deg is the row's figure)
and ugf_high_mhz, ugf_low_mhz. Exits 1 when a run fails or a loop is not what it should be.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "tools"))
from loop import LOOPS, LoopError, loop_gain, margins, probe_run  # noqa: E402
from merge_fingers import MergeError, merge  # noqa: E402
from netlist import CORE, blocks, cards, channel_deck  # noqa: E402

AROUND = ["build/bias.spice", "build/opamp.spice", "build/outbuf.spice"]


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CDET") if name not in os.environ]
    if missing:
        sys.exit(f"coreloop.py: {' '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    try:
        core = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if CORE not in blocks(cards(core)):
            raise LoopError(f"$SIGNOFF_NETLIST holds no subcircuit {CORE}")
        # each transistor's fingers joined into one device (tools/merge_fingers.py: exact, every wire
        # capacitor kept), as the channel's configuration does: seven times faster to simulate
        core, _, _ = merge(core)
        (folder / "core_joined.spice").write_text(core)
        text = "\n".join([core] + [Path(name).read_text() for name in AROUND])
    except (LoopError, MergeError, OSError) as error:
        print(f"coreloop: {error}", file=sys.stderr)
        return 1
    for name, rng, *where in [one for one in LOOPS if one[0] in ("high", "low")]:
        try:
            f, vr, ib = probe_run(channel_deck(rng, netlist_text=text), *where, folder, f"core_{name}")
            pm, ugf, _ = margins(f, loop_gain(vr, ib))
            print(f"pm_deg = {pm:.3f}\nugf_{name}_mhz = {ugf / 1e6:.4f}")
        except (LoopError, OSError) as error:
            failed.append(f"coreloop {name}: {error}")
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
