# Table build performance

`bierail tables` builds the gm/ID tables with one batch ngspice process per corner. Each process loads the kit's models once, holds one instance of each device at each of the four finger widths, then steps length, temperature, VSB and VDS in its control loop and sweeps VGS at every step, 810 sweeps a corner. The benchmark `build/venv/bin/python -m bierail.tables.bench` measures what this saves against the plain alternative, one ngspice process for every single VGS sweep.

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

The batch build is the table step of CI, so 143.5 s is what CI spends on the tables on two cores. Since the width axis came in, each sweep evaluates eight devices instead of two, so the device evaluations outweigh the model loads that the batch method saves, and the ratio fell to 2.52 from the 6.98 that the one-width tables gave (28.7 s against 200.2 s, two workers on an 8-core machine that was not pinned).
