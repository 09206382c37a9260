# Divider T units on n-well islands tied to their own segment

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bierail import config  # noqa: E402
from bierail.checks import stress  # noqa: E402
from bierail.sim import ngspice, spice  # noqa: E402
from bierail.netlist import read_record  # noqa: E402
from bierail.sizing import divider as divider_sizing  # noqa: E402
from bierail.sizing import divider_body  # noqa: E402

CELL = "canrx_divider"
LIMITS = ROOT / "signoff/canrx.limits.toml"
RECORD = ROOT / "design/canrx.sizing.json"


def tied(text, divider, body):
    """The divider with each T unit's island tied to the unit's pin-side end by an n+ tie, and no diode or
    ladder: the island junction of the planned size added to VSS."""
    lines, cards = [], []
    width, length = divider_body.island_size(divider, body)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith(("XDT_", "XRL_")):
            continue
        if words and words[0].upper().startswith("XRT_") and len(words) > 3:
            island, far = words[3], words[2]
            words[3] = far
            line = " ".join(words)
            cards.append(f"XJ_{words[0][4:]} {far} VSS ddnwpsub w={width:g}u l={length:g}u "
                          f"xd={body['island_xd_um']:g}u")
        if line.startswith(f".ends {CELL}"):
            lines += cards
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="stress bench on the divider with islands tied to their segments")
    parser.add_argument("--corners", nargs="*", default=["tt", "sf_cold", "ff_cold"])
    parser.add_argument("--out", default="build/study/islands_tied")
    args = parser.parse_args(argv)
    spec = config.specification(LIMITS)
    record = read_record(RECORD)
    divider = divider_sizing.divider_from_record(record)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "canrx_divider_tied.spice"
    netlist.write_text(tied((ROOT / "cells/canrx_divider.spice").read_text(), divider, record["divider"]["body"]))
    print(f"wrote {netlist}")
    for name in args.corners:
        corner = spec.corner(name)
        header = out / f"header_{name}.spice"
        header.write_text(ngspice.header(corner) + "\n")
        print(f"stress bench at {name}, VDD {corner.vdd:g} V", flush=True)
        # the pin steps of this variant stop with a time step too small, so the DC grid runs alone
        stress.run(CELL, netlist, header, out / name, corner.vdd, corner.temp, steps=False)


if __name__ == "__main__":
    sys.exit(main())
