# Layout generators

import importlib.util
import os
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from bierail import files, sizing
from bierail.kit import KitError, root
from bierail.sim import spice

ROOT = Path(__file__).resolve().parents[2]
RUNNER = Path(__file__).with_name("run.py")
PACKAGES = ROOT / "build" / "klayout-venv"
TIMEOUT = 900


class LayoutError(RuntimeError):
    pass


def kit():
    try:
        return root("ihp-sg13g2") / "libs.tech" / "klayout"
    except KitError as error:
        raise LayoutError(str(error)) from None


def generator(cell):
    """The layout module of a cell, named like its sizing module."""
    try:
        name = sizing.module(cell).__name__.rsplit(".", 1)[1]
    except sizing.SizingError as error:
        raise LayoutError(str(error)) from None
    if importlib.util.find_spec(f"{__name__}.{name}") is None:
        raise LayoutError(f"no layout generator for {cell} (bierail/layout/{name}.py)")
    return name


def packages():
    """The site-packages of the project's venv for KLayout's Python, which holds laygo2."""
    found = sorted(PACKAGES.glob("lib/python3*/site-packages"))
    if len(found) != 1:
        raise LayoutError(f"{PACKAGES}: no single venv for KLayout's Python (found {len(found)}); run make env")
    return found[0]


def environment():
    """The environment for klayout, with the kit's PCells and the project's packages ahead of the system's."""
    return dict(os.environ, KLAYOUT_PATH=str(kit()), KLAYOUT_PYTHONPATH=str(packages()))


def build(cell, netlist, gds):
    """Draw cell from its rendered netlist into gds, running the generator in KLayout with the kit's PCells.

    KLayout draws into a temporary file, which replaces gds only once it is complete.
    """
    module = generator(cell)
    netlist, gds = Path(netlist).resolve(), Path(gds).resolve()
    try:
        found = spice.read(netlist)
    except spice.NetlistError as error:
        raise LayoutError(str(error)) from None
    if cell not in found:
        raise LayoutError(f"{netlist}: no subcircuit {cell}")
    check_ports(cell, found[cell].ports, netlist)
    kit()
    gds.parent.mkdir(parents=True, exist_ok=True)
    drawn = files.partial(gds).with_suffix(".gds")
    try:
        _run(cell, module, netlist, drawn, gds)
        os.replace(drawn, gds)
    finally:
        drawn.unlink(missing_ok=True)
    return gds


def check_ports(cell, ports, netlist):
    """Refuse a netlist whose subcircuit has other ports than the cell's template, which LVS would only catch
    against the committed schematic."""
    from bierail.netlist import ports as template_ports
    expected = template_ports(cell)
    if ports == expected:
        return
    foreign = [port for port in ports if port not in expected]
    missing = [port for port in expected if port not in ports]
    text = ", ".join([f"{port} is no port of the cell" for port in foreign] +
                     [f"{port} is missing" for port in missing])
    raise LayoutError(f"{netlist}: {cell}: {text or 'the ports are in another order'} (the cell's ports are "
                      f"{' '.join(expected)})")


def _run(cell, module, netlist, drawn, gds):
    settings = {"root": ROOT, "generator": module, "cell": cell, "netlist": netlist, "gds": drawn}
    command = ["klayout", "-zz", "-r", str(RUNNER)]
    command += [word for key, value in settings.items() for word in ("-rd", f"{key}={value}")]

    # Echo KLayout's lines as they come, and keep them for the error.
    print(f"layout: {cell} from {netlist.name}", flush=True)
    started, output = time.time(), []

    # The kit's PCell library writes each preprocessed module to one fixed name in the temporary folder and removes
    # it after loading, so two KLayout runs at once take each other's files. Each run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="bierail-klayout-") as scratch:
        try:
            process = subprocess.Popen(command, env=dict(environment(), TMPDIR=scratch), stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
        except FileNotFoundError as error:
            raise LayoutError(f"cannot run klayout: {error}") from None
        timer = threading.Timer(TIMEOUT, process.kill)
        timer.start()
        with process:
            for line in process.stdout:
                print(f"  {line.rstrip()}", flush=True)
                output.append(line)
        timer.cancel()
    if time.time() - started >= TIMEOUT:
        raise LayoutError(f"klayout took over {TIMEOUT} s on {cell}:\n{''.join(output)}")
    if process.returncode != 0:
        raise LayoutError(f"klayout failed on {cell} (exit {process.returncode}):\n{''.join(output)}")
    if not drawn.is_file() or drawn.stat().st_size == 0:
        raise LayoutError(f"klayout wrote no {gds}:\n{''.join(output)}")
    print(f"layout: {cell} done in {time.time() - started:.1f} s", flush=True)
