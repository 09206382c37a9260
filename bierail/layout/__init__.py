# Layout generators

import os
import subprocess
import threading
import time
from pathlib import Path

from bierail.kit import KitError, root

GENERATORS = {"canrx_divider": "divider"}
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
    """Draw cell from its rendered netlist into gds, running the generator in KLayout with the kit's PCells."""
    if cell not in GENERATORS:
        raise LayoutError(f"no layout generator for {cell}; there are {', '.join(GENERATORS)}")
    netlist, gds = Path(netlist).resolve(), Path(gds).resolve()
    if not netlist.is_file():
        raise LayoutError(f"{netlist}: no such netlist")
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    settings = {"root": ROOT, "generator": GENERATORS[cell], "cell": cell, "netlist": netlist, "gds": gds}
    command = ["klayout", "-zz", "-r", str(RUNNER)]
    command += [word for key, value in settings.items() for word in ("-rd", f"{key}={value}")]

    # Echo KLayout's lines as they come, and keep them for the error.
    print(f"layout: {cell} from {netlist.name}", flush=True)
    started, output = time.time(), []
    try:
        process = subprocess.Popen(command, env=environment(), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, cwd=ROOT)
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
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"klayout wrote no {gds}:\n{''.join(output)}")
    print(f"layout: {cell} done in {time.time() - started:.1f} s", flush=True)
    return gds
