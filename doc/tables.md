# gm/ID tables

`bierail tables` runs one batch ngspice process for each corner of the kit's cornerMOShv.lib (tt, ss, ff, sf, fs). The models load once, one instance of each device and finger width shares the deck's sources, and the control loop steps the length, the temperature, the source-bulk voltage and the drain-source voltage and sweeps the gate. Corners run in parallel, one ngspice thread each, each in its own folder, as many at a time as the cores this process may use (`--jobs` sets another count). A run whose analyses did not happen at the stepped temperatures, or whose threshold did not fall from -55 C to 125 C, is refused and writes nothing. Each file is written under a temporary name and renamed only when every corner has passed, so a killed build never leaves a half-written table.

| axis | values |
| --- | --- |
| device | sg13_hv_nmos, sg13_hv_pmos, one finger each |
| finger width | 1, 2, 5, 10 um |
| temperature | -55, 27, 125 C |
| length | 0.45 um (NMOS) or 0.4 um (PMOS), then 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um |
| VSB | 0, 0.5, 1, 1.5, 2 V |
| VDS | 0.2, 0.3, 0.4, 0.5, 0.7, 1, 1.4, 1.9, 2.4, 2.9, 3.3 V |
| VGS | 0 to 3.6 V in 25 mV steps |

The VDS points lie 0.1 V apart up to 0.5 V, where the devices leave triode and gm/gds bends most, and closer together above 1.9 V, where the gain of a long device falls again.

Each build/gmid/DEVICE_CORNER.npz holds id, gm, gds and gmb per um of finger width, vth and vdsat, and the gate capacitances cgg and cgd per um. cgg and cgd are the totals that load a node: the model's intrinsic values plus the gate-source, gate-drain and gate-bulk overlaps. The intrinsic values are kept as cgg_intrinsic and cgd_intrinsic.

The model scales its current factor with the finger width, so look a device up at its own finger width and draw it in whole fingers of a tabled width. A lookup at an untabled width is refused. At -55 C a 2 um NMOS finger draws 29 % more per um than a 5 um one, which a single 5 um table would miss (tests/test_tables.py at commit ebb8c3b, L 1 um, VGS 0.9 V).

## Looking up a device

`bierail.tables.lookup.Table.load(folder, device, corner)` reads a table once per process. `Table.point` gives every figure at one operating point, asked at a gm/ID, a current density or a VGS, and `Table.lookup` gives one figure over arrays of any of its inputs. `Table.peak` gives the highest gm/ID that a lookup at a bias can answer, with its current density and VGS. Every lookup takes the temperature, length, VDS, VSB and finger width, and raises rather than extrapolate.

    bierail lookup sg13_hv_nmos --corner tt --temp 27 --length 1 --width 5 --vsb 0.25 --vds 1.65 --gm-id 8 12 18

| figure | unit | figure | unit |
| --- | --- | --- | --- |
| vgs | V | gm_gds | V/V |
| gm_id | 1/V | ft_hz (from the total cgg) | Hz |
| id_per_um | A/um | gmb_gm | |
| gm_per_um, gds_per_um | S/um | cgg_per_um, cgd_per_um (totals) | F/um |
| vth, vdsat | V | cgg_intrinsic_per_um, cgd_intrinsic_per_um | F/um |

Along the gate each grid point's sweep is resampled to 5 mV steps. log id becomes a cubic Hermite curve whose slope at each table point is the model's gm/ID there, and gm/ID a Catmull-Rom curve through the table's values, so that the rounded top of the gm/ID curve is not cut flat between the 25 mV points. gm/ID is not taken from the slope of log id, because in the NMOS tables the model's gm/ID and the slope of log id between table points differ by up to 2.4 % (at VDS 3.3 V and -55 C, in the tables that `make` builds at commit 86f4e16).

Between grid points the lookup blends the grid points around the asked bias with the weights of a cubic along each axis. Between the two points on either side the cubic is a Hermite curve whose slope at each point comes from the parabola through that point and its neighbours, so over the three temperatures it is the parabola through all three. Length is blended in log L, and VSB in the square root of VSB plus 1.0 V (NMOS) or 1.25 V (PMOS), which the threshold follows. Over the first two VSB steps the threshold's second difference is 15 mV to 37 mV in the tables, so straight lines in VSB would put VGS up to about 5 mV off between the first two points. On a grid point only that point counts. Currents, conductances, gains and capacitances are blended as logarithms, and gm/gds, gm and fT are worked out from the blended current, gm/ID, gds and cgg.

A lookup at a current density reads each neighbour at the density that gives it the asked inversion level. The densities are lined up at the point where each curve's gm/ID has fallen to half its peak (by the ratio of lengths where a curve never falls that far), and gm/ID is scaled by the ratio of absolute temperatures. A density is answered wherever the current of every neighbour rises above 1e-12 A/um, below the gm/ID peak as well. A VGS lookup takes each neighbour to the same overdrive instead, because the threshold moves 55 mV to 236 mV per VSB step. These threshold figures are the tables' vth at the top of the gate sweep, over every device, corner, width, temperature, length and VDS of the tables that `make` builds at commit 86f4e16.

A lookup at a gm/ID goes through the current density, which rises monotonically with VGS. The lookup blends gm/ID over every density that all neighbours reach, finds the peak of the blended curve, and answers on its falling branch above the peak. A gm/ID above the blended peak is refused, and the message names the peak's gm/ID, current density and VGS. This replaced taking each neighbour to the asked gm/ID on its own, which near the top mixes a flat top with a slope. At sg13_hv_pmos ss 125 C, L 1.0035 um, VSB 1.348 V, VDS 2.129 V and gm/ID 20.70, one VSB neighbour peaks at 20.75 and the other at 21.43, and the design review read 2.811 nA/um at 0.9749 V from the table against 3.787 nA/um at 0.9915 V from ngspice. Through the density the same lookup reads 3.796 nA/um at 0.9915 V, and the blended curve peaks at 21.25 per volt, where the single device peaks too. A refusal at the lower neighbour's peak would also have refused every gm/ID between the two peaks that the device reaches.

gds is blended like every other figure, with the cubic weights along the finer VDS grid. At sg13_hv_pmos ss 125 C, L 1.614 um, VSB 0.312 V, VDS 0.312 V and gm/ID 6.40 the device leaves triode between the old grid's 0.2 V and 0.5 V, and a straight blend there read gm/gds 32.2 against 66.0 in the review. The lookup now reads 65.2 against 65.8 from ngspice. Both cases are in tests/test_tables.py (`test_review_cases_against_a_single_device`, at commit 44def0d).

## Accuracy against single devices

`build/venv/bin/python -m bierail.tables.check --seed N --points 60` scores a random draw of lookups against single-device ngspice runs, gate swept in 1 mV steps, at the same gm/ID. Each drawn bias is scored twice, at its nearest tabled temperature and at its own, and the two groups are reported apart. It prints every point, then for each group the median and worst absolute error of id/W, VGS, gm/gds and the gm/ID peak (the lookup's blended peak against the single device's), each with its worst point.

| drawn quantity | range |
| --- | --- |
| device, corner | either device, any of the five corners, uniformly |
| temperature | -55 C to 125 C uniformly, in 0.1 C steps |
| length | log-uniform from the device's shortest length to 10 um, in 1 nm steps |
| VSB, VDS | 0 V to 2 V and 0.2 V to 3.3 V uniformly, in 1 mV steps |
| finger width | 5 um, or each of `--widths` uniformly |
| gm/ID | 5 per volt up to the highest peak among the grid points around the bias (the two on either side along each axis), each peak scaled to the bias's absolute temperature, uniformly in 0.01 steps |

The gm/ID range thus runs past the lowest of the neighbours' peaks, where the old lookup failed, up to the highest, which the single device may not reach. A point that the device does not reach and the lookup refuses counts as past both peaks, and is not scored. A point that only one of them reaches is counted as refused or as answered past the device's peak.

At the tabled temperatures, where the sizing asks, the targets are 10 % on the worst id/W error, 15 mV on the worst VGS error, and 3 % on the median and 10 % on the worst gm/gds error. tests/test_tables_check.py scores the tabled half of seeds 1 and 2 (5 um fingers) and seed 3 (all four finger widths), 60 biases each, holds every point to the worst targets (one test a point, named seed_N_point_I) and each seed to the median target. Three points miss and are kept as expected failures. Two lie within 0.3 % of the device's gm/ID peak, where a lookup peak 0.04 % and 0.11 % below the device's puts id/W 11.1 % and 17.0 % low (signoff/pending row bierail:miss:table_at_gm_id_peak). The third reads gm/gds 10.5 % low at VDS 0.228 V, between the grid's 0.2 V and 0.3 V (bierail:miss:table_gain_low_vds).

| draw, temperatures | lookup | id/W error, median and worst | VGS error, median and worst | gm/gds error, median and worst | refused |
| --- | --- | --- | --- | --- | --- |
| seed 1, tabled | commit ff7a7a4 | 0.29 %, 16.8 % | 2.16 mV, 11.2 mV | 3.16 %, 49.6 % | 4 of 60 |
| seed 1, tabled | commit b08162b | 0.05 %, 17.0 % | 0.09 mV, 7.6 mV | 0.33 %, 3.3 % | 0 |
| seed 1, between | commit ff7a7a4 | 2.08 %, 11.6 % | 3.88 mV, 13.9 mV | 3.27 %, 49.8 % | 4 |
| seed 1, between | commit b08162b | 0.80 %, 4.0 % | 0.21 mV, 4.3 mV | 0.37 %, 9.3 % | 0 |
| seed 2, tabled | commit ff7a7a4 | 0.57 %, 22.3 % | 2.15 mV, 18.1 mV | 2.48 %, 40.8 % | 1 |
| seed 2, tabled | commit b08162b | 0.07 %, 5.1 % | 0.09 mV, 5.4 mV | 0.53 %, 3.4 % | 0 |
| seed 2, between | commit ff7a7a4 | 2.16 %, 22.0 % | 3.35 mV, 19.1 mV | 2.40 %, 40.3 % | 2 |
| seed 2, between | commit b08162b | 0.66 %, 3.5 % | 0.31 mV, 5.2 mV | 0.47 %, 1.8 % | 0 |
| seed 3, all widths, tabled | commit b08162b | 0.08 %, 11.1 % | 0.10 mV, 4.9 mV | 0.51 %, 10.5 % | 0 |
| seed 3, all widths, between | commit b08162b | 0.75 %, 7.8 % | 0.25 mV, 5.2 mV | 0.58 %, 10.3 % | 0 |
| seed 20261221, tabled | commit ff7a7a4 | 0.51 %, 14.3 % | 2.25 mV, 12.1 mV | 2.81 %, 57.4 % | 2 |
| seed 20261221, tabled | commit b08162b | 0.10 %, 6.0 % | 0.12 mV, 2.9 mV | 0.58 %, 2.0 % | 0 |
| seed 20261221, between | commit ff7a7a4 | 2.61 %, 10.2 % | 3.46 mV, 14.6 mV | 2.85 %, 55.7 % | 4 |
| seed 20261221, between | commit b08162b | 0.95 %, 15.0 % | 0.28 mV, 7.5 mV | 0.62 %, 5.4 % | 0 |

The rows of commit b08162b come from `python -m bierail.tables_check --seed N --points 60` (with `--widths 1 2 5 10` for seed 3) at that commit, where the scorer was still bierail.tables_check. The rows of commit ff7a7a4 come from the same scorer run on the tables and lookup of that commit by a script kept outside the repository. Each draw's gm/ID range follows its own tables' peaks, so the two lookups were asked at slightly different gm/ID. The lookup's peak lies within 0.6 % of the single device's in every draw above, 0.01 % to 0.03 % in the median, and no point was answered past the device's own peak. The old lookup read VGS below ngspice at 329 of the 338 points it scored in seeds 1, 2 and 20261221, and the new one at 172 of 354. Every id/W error of 6 % or more lies within 1.4 % of the device's peak, where id/W follows gm/ID too steeply for any blend. Between the temperature points the parabola through three temperatures is all the table offers. The sizing asks only at the tabled temperatures.

The command is a score, not a gate, and the fixed draws above run as tests. Their misses go on signoff/pending. `bierail tables --charts` draws gm/ID charts into the table folder.

## Build time

doc/performance.md gives the time that the table build takes on two cores and what the batch method saves against one ngspice process a sweep. You can run that benchmark with `make bench-tables`.
