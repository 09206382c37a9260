# Divider T units in isolated p-well tubs

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bierail import config  # noqa: E402
from bierail.sim import ngspice, rawfile  # noqa: E402

CELL = ROOT / "cells/canrx_divider.spice"
LIMITS = ROOT / "signoff/canrx.limits.toml"
UNITS = 7

# isolbox drawn around one rppd unit of 1 x 99.6 um
TUB_W_UM = 6.0
TUB_L_UM = 106.0
TUB_XD_UM = 1.0
DIODE_UM = 0.78
LADDER_W_UM = 0.5
LADDER_L_UM = 30.0

# tub bias schemes
# A "tap" p-well sits on its unit's tap-side end and a "tub" p-well is shorted to its own tub. The tub of
# unit k is charged by a p+ diode from chain node k + lift, the pin at most, and by a second one from VREFP
# when vrefp is set.
SCHEMES = {
    "tie": {"pwell": "tap", "lift": 0, "vrefp": False},
    "or": {"pwell": "tap", "lift": 1, "vrefp": True},
    "short": {"pwell": "tub", "lift": 0, "vrefp": False},
}

# breakdown of each junction as the kit draws it
BV_INNER = 9.7
BV_DIODE = 12.14


def bv_outer(xd_um):
    """Edge breakdown of the kit's ddnwpsub for a PWell block of xd_um around the tub."""
    if xd_um < 0.6:
        return 13.54
    return -11.70818 - 8.218455 * xd_um + 9.586918 * np.log(xd_um) + 51.45397 * np.sqrt(xd_um)


def chain(side):
    """Node names of one T arm from the tap (0) to the pin (UNITS)."""
    tap, pin = ("INH", "CANH") if side == "H" else ("INL", "CANL")
    return [tap] + [f"nt{side.lower()}_0_{k}" for k in range(1, UNITS)] + [pin]


def build(scheme, sense=False, outer=True, xd_um=TUB_XD_UM):
    """Tub variant of the divider cell, with zero-volt sources on the tub terminals when sense is set."""
    plan = SCHEMES[scheme]
    kept = []
    for line in CELL.read_text().splitlines():
        if re.match(r"\*|XDT_|XRL_", line) and not line.startswith("* arm"):
            continue
        kept.append(line)
    body = {}
    for side in "HL":
        nodes = chain(side)
        for k in range(1, UNITS + 1):
            tub = f"tub_{side.lower()}{k}"
            body[f"XRT_{side}{k}"] = nodes[k - 1] if plan["pwell"] == "tap" else tub

    lines = [f"* canrx_divider, T units in isolated p-well tubs, scheme {scheme}"]
    for line in kept:
        match = re.match(r"(XRT_[HL]\d+) (\S+) (\S+) (\S+) rppd (.*)", line)
        if match:
            name, near, far, _, rest = match.groups()
            line = f"{name} {near} {far} {body[name]} rppd {rest}"
        if line.startswith(".ends"):
            lines += tubs(scheme, sense, outer, xd_um)
        lines.append(line)
    return "\n".join(lines) + "\n"


def tubs(scheme, sense, outer, xd_um):
    plan = SCHEMES[scheme]
    lines = []
    for side in "HL":
        nodes = chain(side)
        s = side.lower()
        lines.append(f"* tubs, side {side}")
        for k in range(1, UNITS + 1):
            tub = f"tub_{s}{k}"
            pwell = nodes[k - 1] if plan["pwell"] == "tap" else tub
            sub = "VSS"
            if sense:
                lines.append(f"VPW_{side}{k} {pwell} pws_{s}{k} 0")
                lines.append(f"VBN_{side}{k} VSS bns_{s}{k} 0")
                pwell, sub = f"pws_{s}{k}", f"bns_{s}{k}"
            if outer:
                lines.append(f"XTB_{side}{k} {pwell} {tub} {sub} isolbox w={TUB_W_UM:g}u l={TUB_L_UM:g}u xd={xd_um:g}u")
            else:
                lines.append(f"XTB_{side}{k} {pwell} {tub} dpwdnw w={TUB_W_UM:g}u l={TUB_L_UM:g}u xd={xd_um:g}u")
            source = nodes[min(k + plan["lift"], UNITS)]
            lines.append(f"XDC_{side}{k} {source} {tub} dpantenna w={DIODE_UM:g}u l={DIODE_UM:g}u")
            if plan["vrefp"]:
                lines.append(f"XDV_{side}{k} VREFP {tub} dpantenna w={DIODE_UM:g}u l={DIODE_UM:g}u")
        lines.append(f"* tub ladder, side {side}")
        for k in range(UNITS, 0, -1):
            lower = f"tub_{s}{k - 1}" if k > 1 else f"lad_{s}"
            lines.append(f"XRL_{side}{k} tub_{s}{k} {lower} tub_{s}{k} rhigh "
                         f"w={LADDER_W_UM:g}u l={LADDER_L_UM:g}u b=0 m=1")
        lines.append(f"XRL_{side}0 lad_{s} VSS VSS rhigh w={LADDER_W_UM:g}u l={LADDER_L_UM:g}u b=0 m=1")
    return lines


def devices(text):
    """(name, nets, model) of every subcircuit call in the cell."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], plain[:-1], plain[-1]))
    return found


def deck(netlist, header, vdd, kind):
    """Bench for the DC grid (kind "dc") or the pin step (kind "step")."""
    text = netlist.read_text()
    nets = sorted({net for _, nets, _ in devices(text) for net in nets} - {"VSS"})
    ports = {"CANH", "CANL", "INH", "INL", "VREFP"}
    save = [f"v({n.lower()})" if n in ports else f"v(x1.{n.lower()})" for n in nets]
    save += [f"i(v.x1.{word.lower()})" for word in re.findall(r"^(V\S+)", text, re.M)]
    body = [".control", "set filetype=binary", "save " + " ".join(save)]
    if kind == "dc":
        for tag, level in (("pw", vdd), ("un", 0)):
            body += [f"alter VREF dc={level:g}",
                     "dc VH -3 16 0.25 VL -3 16 19", f"write {tag}_h.raw",
                     "dc VL -3 16 0.25 VH -3 16 19", f"write {tag}_l.raw"]
    else:
        body += [f"alter VREF dc={vdd:g}", "alter VL dc=2.5", "tran 5n 12u", "write step.raw"]
    return "\n".join([
        f"* tub variant, {kind} bench", f".include {header}", f".include {netlist}",
        "X1 CANH CANL INH INL VREFP 0 canrx_divider",
        "VREF VREFP 0 0", "VH CANH 0 pwl(0 16 1u 16 2u -3 6u -3 7u 16 12u 16)", "VL CANL 0 0",
        ".option klu method=gear", *body, ".endc", ".end", ""])


def judge(folder, text, xd_um, outer=True):
    """Worst figures of one run, each with where it was found."""
    calls = devices(text)
    ports = {"CANH", "CANL", "INH", "INL", "VREFP"}
    worst = {}

    def keep(key, value, where, current=None):
        if key not in worst or value > worst[key][0]:
            worst[key] = (value, where, current)

    for tag in ("dc/pw_h", "dc/pw_l", "dc/un_h", "dc/un_l", "step/step"):
        if not (Path(folder) / f"{tag}.raw").is_file():
            continue
        plot = rawfile.read(Path(folder) / f"{tag}.raw")[0]
        size = len(next(iter(plot.values())))

        def v(net):
            if net == "VSS" or net.startswith("bns_"):
                return np.zeros(size)
            name = net.lower() if net in ports else f"x1.{net.lower()}"
            return plot[f"v({name})"]

        def i(source):
            return plot.get(f"i(v.x1.{source.lower()})", np.zeros(size))

        pwell = {}
        for line in text.splitlines():
            match = re.match(r"VPW_(\S+) (\S+) ", line)
            if match:
                pwell[match.group(1)] = match.group(2)

        for name, nets, model in calls:
            if model not in ("rppd", "rhigh", "dpantenna", "isolbox", "dpwdnw"):
                continue
            ends = [pwell.get(name[4:], n) if n.startswith("pws_") else n for n in nets]
            ends = ["VSS" if n.startswith("bns_") else n for n in ends]
            for a in range(len(ends)):
                for b in range(a + 1, len(ends)):
                    span = np.abs(v(ends[a]) - v(ends[b]))
                    key = "stress" if model in ("rppd", "rhigh") else "junction_span"
                    keep(key, float(span.max()), f"{name} {ends[a]}-{ends[b]} {tag}")
            if model in ("isolbox", "dpwdnw"):
                key = name[4:]
                inner = v(ends[0]) - v(ends[1])
                at = int(np.argmax(inner))
                keep("inner_fwd", float(inner[at]), f"{name} {tag}", float(i(f"VPW_{key}")[at]))
                keep("inner_rev", float(-inner.min()), f"{name} {tag}")
                if model == "isolbox":
                    sub = -v(ends[1])
                    at = int(np.argmax(sub))
                    keep("outer_fwd", float(sub[at]), f"{name} {tag}", float(i(f"VBN_{key}")[at]))
                    keep("outer_rev", float(-sub.min()), f"{name} {tag}")
            if model == "dpantenna":
                across = v(ends[0]) - v(ends[1])
                keep("diode_fwd", float(across.max()), f"{name} {tag}")
                keep("diode_rev", float(-across.min()), f"{name} {tag}")

    limits = {"stress": 3.6, "inner_fwd": 0.3, "outer_fwd": 0.3,
              "inner_rev": 0.8 * BV_INNER, "outer_rev": 0.8 * bv_outer(xd_um), "diode_rev": 0.8 * BV_DIODE}
    return worst, limits


def study(scheme, corner, out, outer=True, xd_um=TUB_XD_UM):
    found = config.specification(LIMITS).corner(corner)
    vdd = found.vdd
    folder = Path(out).resolve() / f"{scheme}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder.parent / f"header_{corner}.spice"
    header.write_text(ngspice.header(found) + "\n")
    netlist = folder.parent / f"{scheme}_{corner}.spice"
    text = build(scheme, sense=True, outer=outer, xd_um=xd_um)
    netlist.write_text(text)
    print(f"running {scheme} at {corner} (VDD {vdd:g} V) in {folder}", flush=True)
    try:
        ngspice.run(deck(netlist, header, vdd, "dc"), folder / "dc")
        grid = True
    except ngspice.SimulationError:
        grid = False
    print(f"DC grid {'done' if grid else 'did not converge'}, running the pin step", flush=True)
    # A step that stops early is judged up to where it stopped and counts as a failure.
    try:
        ngspice.run(deck(netlist, header, vdd, "step"), folder / "step")
        reached = 12e-6
    except ngspice.SimulationError:
        step = folder / "step/step.raw"
        reached = float(rawfile.read(step)[0]["time"][-1]) if step.is_file() else 0.0
    print(f"{scheme}.{corner}.step_reached_us = {reached * 1e6:.3f}  of 12", flush=True)
    worst, limits = judge(folder, text, xd_um, outer)
    failed = []
    for key, (value, where, current) in worst.items():
        line = f"{scheme}.{corner}.{key} = {value:.3f}"
        if current is not None:
            line += f"  current {current:.3g} A"
        if key in limits:
            line += f"  limit {limits[key]:.2f}"
            if value > limits[key]:
                failed.append(f"{key} over by {value - limits[key]:.2f} V")
        print(f"{line}  at {where}")
    if not grid:
        failed.append("DC grid did not converge")
    if reached < 12e-6:
        failed.append(f"step stopped at {reached * 1e6:.2f} us")
    verdict = "pass" if not failed else "fail, " + ", ".join(failed)
    print(f"{scheme}.{corner} verdict: {verdict}", flush=True)
    return not failed


def main():
    parser = argparse.ArgumentParser(description="Stress and junction figures of the tub variants")
    parser.add_argument("--schemes", nargs="+", default=list(SCHEMES), choices=list(SCHEMES))
    parser.add_argument("--corners", nargs="+", default=["tt", "sf_cold", "ff_cold"])
    parser.add_argument("--out", default=str(ROOT / "build/study/tubs"))
    parser.add_argument("--no-outer", action="store_true", help="leave the tub to substrate junction out")
    parser.add_argument("--xd", type=float, default=TUB_XD_UM)
    args = parser.parse_args()
    passed = [study(scheme, corner, args.out, not args.no_outer, args.xd)
              for scheme in args.schemes for corner in args.corners]
    print(f"study verdict: {sum(passed)} of {len(passed)} runs pass")


if __name__ == "__main__":
    main()
