#!/usr/bin/env python3
"""Command bench of a block deck on the drawn core: the deck with integrator_probe from the corner's netlist."""

# signoff runs this once for each corner (and sample), from the project's root, with the corner's models and the
# listed cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST: the integrator is its layout's extraction (its schematic
# with --schematic). tools/probe.py copies it as integrator_probe, with the OTA's outputs split from the output
# nets and the summing nodes brought out, so that a deck can break the drawn core's loops (stb.sp) or drive its
# OTA open-loop (ota_dc.sp, noise.sp) without wire estimates (design review U2). The deck runs in $SIGNOFF_DIR and
# every "name = number" line it prints is printed again for signoff. A failed simulation or probe exits non-zero.
#   python3 benches/blockbench.py benches/stb.sp

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from deckrun import BenchError, env, simulate  # noqa: E402
from probe import ProbeError, probe_text  # noqa: E402


def main(argv):
    if len(argv) != 1:
        print("usage: blockbench.py DECK", file=sys.stderr)
        return 2
    try:
        header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
        with open(netlist) as stream:
            extra = probe_text(stream.read())
        name = os.path.splitext(os.path.basename(argv[0]))[0]
        figures = simulate(argv[0], os.path.join(work, name), header, netlist, extra=extra)
        if not figures:
            raise BenchError(f"{argv[0]} printed no figure")
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
    except (BenchError, ProbeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
