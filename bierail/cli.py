# bierail command line

import argparse
import math
import sys
from pathlib import Path

from . import config, files, kit, netlist, sizing
from .sim import ngspice, rawfile, spice
from .tables.build import TableError

LIMITS = "signoff/canrx.limits.toml"
DESIGN = "design/canrx.toml"
RECORD = "design/canrx.sizing.json"


def _size(args):
    module = sizing.block(args.block)
    spec = config.specification(args.limits)
    design = dict(config.design(args.design), record=args.record, tables=args.tables)
    files.check_folder(Path(args.record).parent)
    module.check_inputs(spec, design)
    print(f"sizing {args.block} from {args.limits} and {args.design}")
    found = module.size(spec, design)
    body = module.record(found, spec, design)

    # each block writes its own sections of the one record
    record = Path(args.record)
    if record.is_file():
        earlier = netlist.read_record(record)
        earlier.pop("generator", None)
        body = {**earlier, **body}
    sizing.write(args.record, body, sizing.generator_line(args.limits, args.design))
    print(module.summary(body))
    print(f"wrote {args.record}")


def _cells(asked):
    known = netlist.cells()
    unknown = [cell for cell in asked if cell not in known]
    if unknown:
        raise CommandFailed(f"unknown cell {', '.join(unknown)}; there are {', '.join(known)}")
    return asked or known


def _netlist(args):
    cells = _cells(args.cells)
    files.check_folder(args.out)
    for path in netlist.write(cells, args.record, args.out):
        print(f"wrote {path}")


def _layout(args):
    from . import layout
    cells = _cells(args.cells)
    files.check_folder(args.out)
    for cell in cells:
        gds = f"{args.out}/{cell}.gds"
        print(f"drawing {cell} into {gds}")
        try:
            layout.build(cell, f"{args.netlists}/{cell}.spice", gds)
        except layout.LayoutError as error:
            raise CommandFailed(str(error)) from error


def _tables(args):
    from .tables import build as tables
    spec = config.specification(args.limits)
    files.check_folder(args.out)
    tables.build(args.out, args.corners or tables.CORNERS, spec.kit, args.jobs)
    if args.charts:
        from .tables import charts
        charts.draw(args.out)


def _lookup(args):
    from .tables import lookup as gmid
    key, values = next((key, values) for key, values in
                       (("gm_id", args.gm_id), ("id_per_um", args.id_per_um), ("vgs", args.vgs)) if values)

    # refuse NaN, infinities and negative biases before any table is read
    asked = [("--temp", args.temp, None), ("--length", args.length, True), ("--width", args.width, True),
             ("--vsb", args.vsb, False), ("--vds", args.vds, False)]
    asked += [(f"--{key.replace('_', '-')}", value, key != "vgs") for value in values]
    for option, value, positive in asked:
        if not math.isfinite(value):
            raise CommandFailed(f"lookup: {option} {value:g} is not a finite number")
        if positive is not None and (value < 0 or (positive and value == 0)):
            raise CommandFailed(f"lookup: {option} {value:g} must be {'above' if positive else 'at least'} 0")
    table = gmid.Table.load(args.tables, args.device, args.corner)
    unknown = [name for name in args.figures if name not in gmid.FIGURES]
    if unknown:
        raise CommandFailed(f"no figure {', '.join(unknown)}; there are {', '.join(gmid.FIGURES)}")
    names = [key] + [name for name in args.figures if name != key]
    points = [table.point(key, value, args.temp, args.length, args.vds, args.vsb, args.width) for value in values]

    # print one row a point
    headers = [f"{name} ({gmid.UNITS[name]})" for name in names]
    print(f"{args.device} {args.corner}, {args.temp:g} C, L {args.length:g} um, finger width {args.width:g} um, "
          f"VSB {args.vsb:g} V, VDS {args.vds:g} V")
    print("  ".join(f"{header:>12}" for header in headers))
    for point in points:
        print("  ".join(f"{point[name]:>{max(12, len(header))}.5g}" for name, header in zip(names, headers)))


def _check(args):
    from .checks import guard_rings
    if not guard_rings.check(args.gds):
        raise CommandFailed(f"guard-ring check failed on {args.gds}")


def _centroids(args):
    from .checks import centroids
    if bool(args.gds) == bool(args.folder):
        raise CommandFailed("give either GDS files or --folder")
    if args.folder:
        if not centroids.check_folder(args.folder):
            raise CommandFailed(f"centroid check failed on {args.folder}")
        return
    failed = [gds for gds in args.gds if not centroids.check(gds)]
    if failed:
        raise CommandFailed(f"centroid check failed on {', '.join(failed)}")


def _verify(args):
    from .checks import verify
    if args.receiver:
        return _verify_receiver(args)
    spec = config.specification(args.limits)
    record = netlist.read_record(args.record)
    cells = args.cells or ("build/extracted" if args.extracted else "cells")
    files.check_folder(args.out)
    kind = "extracted netlists" if args.extracted else "netlists"
    print(f"verify: {args.record} against ngspice runs of the {kind} in {cells}")
    try:
        failures = verify.verify(spec, record, cells, args.out, args.tables, args.jobs, extracted=args.extracted,
                                 pairs=args.pairs)
    except verify.VerifyError as error:
        raise CommandFailed(f"verify: {error}") from error
    if failures:
        print("\n".join(failures))
        raise CommandFailed(f"verify: {len(failures)} figures off their predictions")
    print("verify: every judged figure within its tolerance")


def _verify_receiver(args):
    from .checks import verify, verify_receiver
    if args.extracted or args.pairs:
        raise CommandFailed("verify: --receiver runs on the schematics, without --extracted or --pairs")
    spec = config.specification(args.limits)
    record = netlist.read_record(args.record)
    cells = args.cells or "cells"
    print(f"verify: the latch and output in {args.record} against ngspice runs of the netlists in {cells}"
          + (f" and the threshold bench in {args.values}" if args.values else ""))
    try:
        failures = verify_receiver.verify(spec, record, cells, args.out, args.values, args.jobs)
    except verify.VerifyError as error:
        raise CommandFailed(f"verify: {error}") from error
    if failures:
        print("\n".join(failures))
        raise CommandFailed(f"verify: {len(failures)} figures off their predictions")
    print("verify: every judged figure within its tolerance")


def _extracted(args):
    from . import extracted
    files.check_folder(args.out)
    try:
        for path in extracted.take(args.report, args.cells, args.out):
            print(f"wrote {path}")
    except extracted.ReportError as error:
        raise CommandFailed(str(error)) from error


class CommandFailed(Exception):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bierail", description="CAN receiver sizing on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a block and write the sizing record")
    size.add_argument("block", nargs="?", default="divider", help="the block to size (divider)")
    size.add_argument("--limits", default=LIMITS)
    size.add_argument("--design", default=DESIGN)
    size.add_argument("--record", default=RECORD)
    size.add_argument("--tables", default="build/gmid", help="the gm/ID tables that the input stage is sized from")
    size.set_defaults(run=_size)

    build = commands.add_parser("tables", help="build gm/ID tables from batch ngspice runs")
    build.add_argument("--corners", nargs="*")
    build.add_argument("--out", default="build/gmid")
    build.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the usable cores)")
    build.add_argument("--limits", default=LIMITS)
    build.add_argument("--charts", action="store_true", help="also draw gm/ID charts as PNG")
    build.set_defaults(run=_tables)

    render = commands.add_parser("netlist", help="render cell netlists from the templates")
    render.add_argument("cells", nargs="*")
    render.add_argument("--record", default=RECORD)
    render.add_argument("--out", default="cells")
    render.set_defaults(run=_netlist)

    draw = commands.add_parser("layout", help="draw cell layouts from their netlists")
    draw.add_argument("cells", nargs="*")
    draw.add_argument("--netlists", default="cells")
    draw.add_argument("--out", default="build/gds")
    draw.set_defaults(run=_layout)

    lookup = commands.add_parser("lookup", help="figures of one device from the gm/ID tables")
    lookup.add_argument("device")
    lookup.add_argument("--corner", required=True)
    lookup.add_argument("--temp", type=float, required=True, help="degrees C")
    lookup.add_argument("--length", type=float, required=True, help="um")
    lookup.add_argument("--width", type=float, required=True, help="finger width in um")
    lookup.add_argument("--vsb", type=float, required=True, help="V")
    lookup.add_argument("--vds", type=float, required=True, help="V")
    asked = lookup.add_mutually_exclusive_group(required=True)
    asked.add_argument("--gm-id", type=float, nargs="+", help="1/V")
    asked.add_argument("--id-per-um", type=float, nargs="+", help="A/um")
    asked.add_argument("--vgs", type=float, nargs="+", help="V")
    lookup.add_argument("--figures", nargs="+", default=["vgs", "gm_id", "id_per_um", "gm_gds", "ft_hz",
                                                         "cgg_per_um", "cgd_per_um", "vdsat"])
    lookup.add_argument("--tables", default="build/gmid")
    lookup.set_defaults(run=_lookup)

    check = commands.add_parser("check", help="own layout checks")
    kinds = check.add_subparsers(dest="kind", required=True)
    rings = kinds.add_parser("guard-rings", help="every listed group inside a closed, contacted ring of the right type")
    rings.add_argument("gds")
    rings.set_defaults(run=_check)
    matched = kinds.add_parser("centroids", help="each listed group's halves on one centroid, dummies beside them")
    matched.add_argument("gds", nargs="*")
    matched.add_argument("--folder", help="FOLDER/CELL.gds of every cell whose sizing module lists matched groups")
    matched.set_defaults(run=_centroids)

    compare = commands.add_parser("verify", help="the input stage's predictions against ngspice runs of its netlists")
    compare.add_argument("--record", default=RECORD)
    compare.add_argument("--cells", help="folder of canrx_bias.spice and canrx_input_stage.spice (default cells, or "
                         "build/extracted with --extracted)")
    compare.add_argument("--extracted", action="store_true",
                         help="netlists from signoff extract: the ports' figures only, as device names are lost")
    compare.add_argument("--pairs", action="store_true",
                         help="each pair's gm and VGS alone, from the corner decks, with no Monte Carlo")
    compare.add_argument("--receiver", action="store_true",
                         help="the latch and output: the core current, and with --values the thresholds")
    compare.add_argument("--values", help="signoff's spec/values.csv, whose threshold bench figures --receiver "
                         "holds against the record")
    compare.add_argument("--limits", default=LIMITS)
    compare.add_argument("--tables", default="build/gmid", help="gm/ID tables, for the VGS tolerance")
    compare.add_argument("--out", default="build/verify", help="folder of the decks and their logs")
    compare.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    compare.set_defaults(run=_verify)

    taken = commands.add_parser("extracted", help="copy the netlists that a signoff run extracted, named in its report")
    taken.add_argument("cells", nargs="+")
    taken.add_argument("--report", default="build/signoff/canrx/report.json")
    taken.add_argument("--out", default="build/extracted")
    taken.set_defaults(run=_extracted)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (config.ConfigError, kit.KitError, sizing.SizingError, spice.NetlistError, ngspice.SimulationError,
            rawfile.RawError, TableError, files.OutputError, CommandFailed) as error:
        print(f"bierail: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        # A file that fails past the checks up front still gives one line, naming the file.
        print(f"bierail: {error.filename or 'a file'}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
