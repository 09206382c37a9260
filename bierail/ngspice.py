# ngspice batch runs

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

RES_LIB = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
DIO_LIB = {"ss": "dio_ss", "ff": "dio_ff"}


class SimulationError(Exception):
    pass


def header(corner, mismatch=False):
    """Model lines for one corner of the specification."""
    res = RES_LIB[corner.res] + ("_mismatch" if mismatch else "")
    mos = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    dio = DIO_LIB.get(corner.process, "dio_tt")
    return "\n".join([f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerDIO.lib {dio}",
                      f".temp {corner.temp:g}"])


def run(deck, folder, kit_name="ihp-sg13g2", seed=1, limit_s=600, files=None):
    """Run one deck in its own folder on one thread and return the figures it printed.

    files maps further file names in the folder to their text, for the deck to include.
    """
    # find the kit and ngspice before the folder of an earlier run is cleared
    init = kit.spiceinit(kit_name).read_text()
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init + f"\nset num_threads=1\nset rndseed={seed}\n")
    # rndseed in .spiceinit leaves the mismatch draws free, so the seed goes into the deck as well
    title, _, rest = deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n.option seed={seed}\n{rest}")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    environment = dict(os.environ, PDK=kit_name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice ran past {limit_s} s") from error
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|error on line|could not find", result.stdout + result.stderr,
                                           re.M | re.I):
        raise SimulationError(f"{folder}: ngspice failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return figures(result.stdout)


def figures(text):
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s|$)", text, re.M):
        found.setdefault(name.lower(), []).append(float(value))
    return found
