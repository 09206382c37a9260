# Table build performance

`bierail tables` builds the gm/ID tables with one batch ngspice process per corner. Each process loads the kit's models once, holds one instance of each device at each of the four finger widths, then steps length, temperature, VSB and VDS in its control loop and sweeps VGS at every step, 1485 sweeps a corner. Each sweep's plot is destroyed once it is written to the rawfile, because ngspice slows down as the plots it holds pile up. The benchmark `build/venv/bin/python -m bierail.tables.bench` measures what the batch saves against the plain alternative, one ngspice process for every single VGS sweep.

## Build time

| table builder | VDS points | sweeps a corner | wall time, five corners on two cores |
| --- | --- | --- | --- |
| commit ff7a7a4 | 6 | 810 | 110.8 s |
| commit ff7a7a4, each plot destroyed once written | 6 | 810 | 75.7 s |
| commit b08162b | 11 | 1485 | 123.6 s |

Each figure comes from one run of `taskset -c 6,7 build/venv/bin/python -m bierail.cli tables --out FOLDER`, the three one after the other, on an 8-core machine whose other six cores carried other work. The middle row is the table builder of commit ff7a7a4 with the one command `destroy all` added after each write, run by a script kept outside the repository. An earlier pair of runs of the first and last builders took 106.7 s and 123.3 s. The finer VDS grid nearly doubles the sweeps, and destroying the plots pays for most of it.

## What the benchmark compares

The benchmark builds the full grid twice, finger widths included. The batch method is `build` of bierail.tables.build itself. The other method runs the same netlist and the same control commands for one sweep at a time, so every process loads the models and the OSDI libraries on its own. Both methods use the same corners, lengths, temperatures, VSB, VDS and VGS, the same number of parallel workers and one ngspice thread per process (`set num_threads=1` in each run's .spiceinit). The batch method gives each corner its own run folder, and the other method gives one to each worker. Both check the temperature of every sweep and the threshold shift with temperature, and both write their tables in the same npz layout.

After both builds the benchmark compares id and gm at four grid points for each device and corner, one at each finger width, and fails when they differ by more than 1e-6 relative. It also prints the largest relative difference over the whole grid.

## Running it

    make bench-tables

This runs `build/venv/bin/python -m bierail.tables.bench --corners tt ss ff sf fs --jobs 2`. You can pass fewer corners or another worker count to the module directly. The tables go to build/bench_tables/batch and build/bench_tables/per_sweep, and the script prints the progress of each method, the compared points, both wall times and their ratio. Wall times depend on the machine and its load, so `make test` does not run the benchmark and nothing checks the times.

With five corners on two workers the batch build runs in three rounds, and the last corner runs alone.

## Results

| method | ngspice processes | wall time | ratio |
| --- | --- | --- | --- |
| batch, one process a corner | 5 | 143.5 s | 1.00 |
| one process a sweep | 4050 | 362.1 s | 2.52 |

The figures come from one run of `taskset -c 0,1 python3 -m bierail.tables_bench --corners tt ss ff sf fs --jobs 2` at commit ebb8c3b, started on Sun Dec 20 21:34:01 UTC 2026, pinned to two cores of an 8-core machine, with ngspice-45. Both methods gave identical id and gm: the relative difference was 0 at every compared point and over the whole grid.

The benchmark's figures come from the grid of 6 VDS points, before the plots were destroyed. The batch build is the table step of CI, which took 143.5 s on two cores in that run and about 124 s at commit b08162b (above). Since the width axis came in, each sweep evaluates eight devices instead of two, so the device evaluations outweigh the model loads that the batch method saves, and the ratio fell to 2.52 from the 6.98 that the one-width tables gave (28.7 s against 200.2 s from `make bench-tables` at commit 7e08e0c, two workers on an 8-core machine that was not pinned).
