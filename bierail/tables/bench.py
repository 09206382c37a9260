# gm/ID table build benchmark

import argparse
import itertools
import queue
import sys
import threading
import time
from pathlib import Path

import numpy as np

from .. import kit
from ..sim import ngspice, rawfile
from . import build as tables

FOLDER = Path("build/bench_tables")
KIT = "ihp-sg13g2"
TOLERANCE = 1e-6
GENERATOR = "bierail tables_bench, one ngspice process a sweep"

# Points compared between the methods: finger width, temperature, length index, VSB, VDS and VGS
POINTS = ((5.0, 27.0, 0, 0.0, 1.4, 1.2),
          (1.0, -55.0, 3, 0.5, 0.2, 0.8),
          (10.0, 125.0, 8, 2.0, 3.3, 2.5),
          (2.0, 27.0, 5, 1.0, 1.0, 0.6))


class BenchError(Exception):
    pass


def sweep_deck(corner, length_n, length_p, temperature, vsb, vds):
    """The batch deck's netlist and control lines, for one gate sweep."""
    lines = tables.netlist(corner) + [".control", "set filetype=binary"]
    lines += tables.sweep_commands(length_n, length_p, [temperature], [vsb], [vds])
    return "\n".join(lines + [".endc", ".end", ""])


def sweeps(corners):
    """Every gate sweep of the grid as (corner, length index, temperature index, VSB index, VDS index)."""
    shape = (len(tables.LENGTHS) + 1, len(tables.TEMPS), len(tables.VSB), len(tables.VDS))
    return [(corner, *index) for corner in corners for index in itertools.product(*map(range, shape))]


class SweepRun:
    """One ngspice process for every gate sweep, a fixed number of workers each in its own folder."""

    def __init__(self, folder, corners, jobs):
        self.folder = Path(folder)
        self.corners = corners
        self.jobs = jobs
        self.vgs = tables.vgs_axis()
        self.lengths = {device: tables.lengths(device) for device in tables.DEVICES}
        self.arrays = {corner: tables.empty() for corner in corners}
        self.pending = queue.Queue()
        self.lock = threading.Lock()
        self.failed = threading.Event()
        self.errors = []
        self.done = 0
        self.left = {corner: 0 for corner in corners}

    def _one(self, worker_folder, corner, length, temperature, vsb, vds):
        length_n, length_p = (self.lengths[device][length] for device in tables.DEVICES)
        celsius = tables.TEMPS[temperature]
        text = sweep_deck(corner, length_n, length_p, celsius, tables.VSB[vsb], tables.VDS[vds])
        ngspice.run(text, worker_folder, kit_name=KIT)
        tables.check_temperatures((worker_folder / "run.out").read_text(), [celsius])
        plots = rawfile.read(worker_folder / "tables.raw")
        if len(plots) != 1:
            raise BenchError(f"{worker_folder}: {len(plots)} sweeps in the rawfile, one expected")
        tables.store(self.arrays[corner], plots[0], (temperature, length, vsb, vds), str(worker_folder))

    def _worker(self, number):
        worker_folder = self.folder / f"run_worker{number}"
        while not self.failed.is_set():
            try:
                sweep = self.pending.get_nowait()
            except queue.Empty:
                return
            try:
                self._one(worker_folder, *sweep)
            except Exception as error:
                self.errors.append(error)
                self.failed.set()
                return
            self._count(sweep[0])

    def _count(self, corner):
        with self.lock:
            self.done += 1
            self.left[corner] -= 1
            elapsed = time.time() - self.started
            if self.left[corner] == 0:
                print(f"per sweep: corner {corner} done, {self.done}/{self.total} sweeps in {elapsed:.1f} s",
                      flush=True)
            elif self.done % 100 == 0:
                remaining = elapsed / self.done * (self.total - self.done)
                print(f"per sweep: {self.done}/{self.total} sweeps in {elapsed:.1f} s, about {remaining:.0f} s left",
                      flush=True)

    def build(self):
        """Run every sweep, check and write the tables like the batch build; returns the files written."""
        self.started = time.time()
        kit.models(KIT)
        self.folder.mkdir(parents=True, exist_ok=True)
        for sweep in sweeps(self.corners):
            self.pending.put(sweep)
            self.left[sweep[0]] += 1
        self.total = self.pending.qsize()
        print(f"per sweep: {self.total} sweeps, {self.jobs} ngspice processes at a time", flush=True)
        workers = [threading.Thread(target=self._worker, args=(number,)) for number in range(self.jobs)]
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join()
        if self.errors:
            raise self.errors[0]

        # write in the batch build's layout
        written = [tables.write(self.folder, device, corner, KIT, tables.finish(device, arrays[device]), GENERATOR)
                   for corner, arrays in self.arrays.items() for device in tables.DEVICES]
        print(f"per sweep: wrote {len(written)} files into {self.folder}", flush=True)
        return written


def compare(batch_folder, sweep_folder, corners):
    """Relative differences of id and gm at the chosen points; returns the largest."""
    largest = whole = 0.0
    print("check: device corner W temp L VSB VDS VGS, id batch, relative differences of id and gm")
    for corner, device in itertools.product(corners, tables.DEVICES):
        with np.load(tables.path(batch_folder, device, corner)) as batch, \
                np.load(tables.path(sweep_folder, device, corner)) as single:
            for width, celsius, length, vsb, vds, vgs in POINTS:
                index = (int(np.argmin(np.abs(batch["widths"] - width))),
                         int(np.argmin(np.abs(batch["temps"] - celsius))), length,
                         int(np.argmin(np.abs(batch["vsb"] - vsb))), int(np.argmin(np.abs(batch["vds"] - vds))),
                         int(np.argmin(np.abs(batch["vgs"] - vgs))))
                differences = [abs(single[name][index] / batch[name][index] - 1) for name in ("id", "gm")]
                largest = max(largest, *differences)
                print(f"check: {device} {corner} {width:g} um {celsius:g} C {batch['lengths'][length]:g} um {vsb:g} V {vds:g} V "
                      f"{vgs:g} V, {batch['id'][index]:.4e} A/um, {differences[0]:.1e} {differences[1]:.1e}",
                      flush=True)

            # compare the whole grid, reported only
            for name in ("id", "gm"):
                valid = batch[name] > 0
                spread = np.abs(single[name][valid] / batch[name][valid] - 1)
                whole = max(whole, float(spread.max()))
    print(f"check: largest relative difference of id and gm over the whole grid {whole:.1e}", flush=True)
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.tables.bench",
                                     description="batch gm/ID table build against one ngspice process a sweep")
    parser.add_argument("--corners", nargs="*", default=list(tables.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(argv)
    batch_folder, sweep_folder = Path(args.out) / "batch", Path(args.out) / "per_sweep"
    try:
        # run the batch build
        print(f"bench: batch build of {len(args.corners)} corners into {batch_folder}", flush=True)
        started = time.time()
        tables.build(batch_folder, args.corners, KIT, args.jobs)
        batch_s = time.time() - started

        # run one process a sweep
        print(f"bench: one process a sweep into {sweep_folder}", flush=True)
        run = SweepRun(sweep_folder, args.corners, args.jobs)
        started = time.time()
        run.build()
        sweep_s = time.time() - started

        largest = compare(batch_folder, sweep_folder, args.corners)
    except (BenchError, kit.KitError, ngspice.SimulationError, rawfile.RawError, tables.TableError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    # print the summary
    print(f"bench: {len(args.corners)} corners, {args.jobs} workers, one ngspice thread each")
    print(f"bench: batch      {len(args.corners):5d} ngspice processes {batch_s:8.1f} s")
    print(f"bench: per sweep  {run.total:5d} ngspice processes {sweep_s:8.1f} s")
    print(f"bench: ratio (per sweep / batch) {sweep_s / batch_s:.2f}")
    if largest > TOLERANCE:
        print(f"bench: id or gm differ by {largest:.1e} relative, more than {TOLERANCE:g}", file=sys.stderr)
        return 1
    print(f"bench: id and gm agree within {largest:.1e} relative at {len(POINTS)} points a device and corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
