# Input divider

Each bus pin has a top string R_T from the pin to its tap and three arms from the tap: R_A to VREFP, R_B to VSS and R_X, which goes to VSS on the CANH side and to VREFP on the CANL side. Every arm is a series and parallel array of one rppd unit, so both taps see the same conductance and the same ratio k. The comparator switches where V(CANH) - V(CANL) = (R_T / R_X) VREFP, independent of the common mode.

| port | direction | notes |
| --- | --- | --- |
| CANH, CANL | input | bus pins, -3 V to 16 V, powered or not, with edges no faster than 19 V in 1 us (a fall from 16 V to -3 V in 100 ns overstresses the pin-side island diodes) |
| INH, INL | output | taps to the comparator, 0.80 V to 2.08 V at the threshold over the bus common-mode range (tap_window in the sizing record) |
| VREFP | supply | top of the arms, equal to VDD |
| VSS | ground | substrate and the p+ guard ring |

## Sizing

`bierail size divider` chooses the unit counts and the unit size from the specification (signoff/canrx.limits.toml) and the design targets (design/canrx.toml). It holds every tap, drain, well and segment voltage at least 0.3 V inside the 3.6 V device limit, and sizes the resistor area so that the divider's one-sigma share of the threshold stays at or below 12 mV at -2 V and 7 V common mode. It then picks the longest unit whose tap still settles within 18 ns at ss_hot with wcs resistors and the tap load. The tap load is the input stage's largest gate capacitance once the record holds a sized stage (`load_from` in the record, 0.385 pF), and the design's 0.35 pF before that. The delay model scales the resistor model's capacitance by 3.0 for the wiring that the layout adds, a scale fitted on the extracted island layout.

The sizing refuses a specification that no divider can hold: a corner's VDD above the device_stress limit, a threshold outside the window of a vth row at any corner, or a row value of the wrong type. Before the search starts it also refuses a corner whose process is no section of the kit's cornerMOShv.lib, a bus step that never crosses the threshold at the highest supply, segment and unit counts that hold no threshold, and a sigma target under what the rppd units of the largest unit in the search range give. A target that only the search finds out of reach ends it with a message, and the search prints one line for each unit width it tries. The result is in design/canrx.sizing.json.

The pin-side T units sit on n-well islands, one unit to an island, so that no unit has the pin voltage from its end to its body (doc/divider_body_stress.md holds the study). A p+ diode (dpantenna) from each unit's pin-side end charges its island, and a ladder of rhigh rungs (1 um x 60 um) from island to island down to VSS discharges it. The sizing models the islands at every corner: each island's voltage over the pin range and through a pin step from 16 V to -3 V in 1 us, the diodes' and rungs' share of the input resistance and of the threshold, the rungs' mismatch in the threshold sigma, and the island junctions' capacitance in the tap delay. It refuses a divider whose islands put more than 3.3 V from a unit's end to its island, forward-bias an island by more than 0.3 V, or reverse-bias one past 80 % of the kit's breakdown for its PWell:block enclosure.

## Figures

The predicted column is the sizing record (design/canrx.sizing.json) at commit 86f4e16, which `make` rebuilds byte for byte. The second column comes from `pytest -s -n0 tests/test_divider_ngspice.py tests/test_divider_islands.py` at the same commit, which runs each deck on cells/canrx_divider.spice (with the island junctions added at their planned size) or on the netlist from `signoff extract` with the junctions read from the layout. Those tests load each tap with the design's 0.35 pF, while the record predicts the delays at 0.385 pF, so the delay rows at 0.385 pF come from `python -m bierail.checks.taps NETLIST --corner C --layout build/gds/canrx_divider.gds --load-pf 0.3848` at the same commit.

| figure | predicted | second simulation |
| --- | --- | --- |
| units and unit size | 180 rppd of 1.0 um x 67.3 um (17.36 kohm), 7 top segments a side on islands | |
| k, threshold ratio R_T / R_X | 0.1192, 0.2121 | |
| threshold at VREFP 3.0, 3.3, 3.6 V, common mode -2 V | 636.4, 700.0, 763.6 mV | |
| threshold at 3.3 V, common mode 2.5 V and 7 V (the diodes conduct) | 680.5, 677.3 mV | 680.51, 677.25 mV (ngspice DC, tt) |
| divider threshold sigma at -2 V, 7 V | 7.67, 9.07 mV | 8.26 mV at 7 V (ngspice Monte Carlo, 120 samples) |
| island voltages with CANH at 16 V, unpowered | 3.656 V to 13.979 V | the same within 1 mV (ngspice DC, tt) |
| largest voltage from a unit's end to its island through the pin step | 3.0 V | 3.000 V (ngspice transient, tt) |
| tap delay at tt, dominant and recessive, schematic with the island junctions, 0.385 pF | 8.82, 10.57 ns | 8.38, 10.83 ns (ngspice transient, junctions from the layout) |
| the same at 0.35 pF | | 8.02, 10.37 ns (junctions at their planned size) |
| tap delay at ss_hot after extraction, 0.385 pF (model capacitance times 3.0) | 11.73, 18.00 ns | 11.87, 18.59 ns |
| tap delay at tt after extraction, 0.385 pF | 12.04, 14.51 ns | 12.04, 15.33 ns |
| tap delay after extraction at 0.35 pF, ss_hot and tt | | 11.51, 18.03 ns and 11.67, 14.87 ns |
| input resistance at 2.5 V, tt and ff_cold | 117.5, 104.9 kohm | 117.54, 104.82 kohm (ngspice DC) |
| VREFP current, worst (ff_cold, bus at -2 V, VREFP 3.6 V) | 139.1 uA | 139.05 uA (ngspice DC) |
| largest voltage between the ends of one unit, tt | 2.099 V | 2.099 V (the stress bench on the schematic) |

The last row comes from the stress bench on cells/canrx_divider.spice at tt, called as tests/test_stress.py::test_divider_schematic_without_junctions calls it, which passed in the same pytest run. The kit's island junction does not converge above 68 C, so the schematic delay runs at tt and sf_cold only. Note that the extracted ss_hot recessive edge at the stage's 0.385 pF reads 18.59 ns, 3.3 % above the prediction and inside the 20 ns budget.

## Matched taps

The layout is a single row of units placed as a mirror image about its centre, with H and L swapped. Its channel tracks follow the same mirror. A net and its mirror image share a track wherever their spans stay apart, and only the few pairs that meet at the centre take a track each. The two taps run side by side between a ground shield and the ground track, so that each tap has ground on one side and the other tap on the other.

You can measure the taps with

    build/venv/bin/python -m bierail.checks.taps NETLIST --corner CORNER --layout build/gds/canrx_divider.gds

which prints the tap delays, the skew between the taps with both pins stepped together, and the largest excursion of V(INH) - V(INL) while both pins step from -2 V to 7 V and back in 5 ns, referred to the bus by 1/k.

| figure on the extracted divider, 0.35 pF per tap | tracks assigned left to right (commit 56a14df) | mirrored tracks (commit 587d703) |
| --- | --- | --- |
| INH later than INL, tt and ss_hot | 0.873, 0.977 ns | 0.095, 0.106 ns |
| common-mode step, largest excursion toward dominant, tt and ss_hot | 335.7, 337.3 mV | 32.8, 33.0 mV |
| area, as signoff measures it | 20,811 um2 | 21,809 um2 |

Both columns come from `python -m bierail.taps` on the netlist from `signoff extract` of the layout that each commit draws, both of them before the islands. The mirrored layout has 13 tracks above the row and 9 below, five more than before.

## Islands in the layout

With the islands body scheme (`body_scheme` in design/canrx.toml) each pin-side T unit sits in an NWell of its own, 275.22 um2 and 148.94 um around for the 1.0 um x 67.3 um unit (`make` at commit 86f4e16). Beside the unit, on the side away from its H-L partner, a ladder column holds the island's rhigh rung at the end away from the diode and an n+ tie (ntap1, 1 um x 2 um) at the diode's end. Metal1 joins them and carries the island net's text on Metal1.text (isl_h1 ... isl_l7). The dpantenna diode, with the kit's diode marker, sits just outside the row on the unit's pin-side Metal1 drop, inside the same NWell and under the channel tracks, 2 um from the tie (LU.a asks for 20 um).

A PWell:block ring (46/21) 1.0 um wide encloses every NWell by island_xd_um on every side and stays off the diode marker. Neighbouring rings keep 1.8 um of p-well between them (NW.b1), and a ring keeps 0.5 um from a neighbour's poly. The foot of each ladder, the rhigh from lad_h or lad_l to VSS, stands on the substrate beside island 1 and is labelled with its net. The rungs' nets take channel tracks like any other net, mirrored with their L images.

The layout generator reads all of this from the netlist. It refuses a unit whose body is neither VSS nor an island with one diode from one of the unit's ends and one rung to another island or to a foot. A netlist of the substrate scheme draws the layout it drew before, line for line.

| figure | substrate (commit 587d703) | islands, 1.1 um x 83.6 um units (commit 3ec6155) | islands, 1.0 um x 67.3 um units (commit 86f4e16) |
| --- | --- | --- | --- |
| area inside the guard ring, as signoff measures it | 21,809 um2 | 29,922 um2 | 29,722 um2 |
| channel tracks above and below the row | 13, 9 | 17, 10 | 18, 11 |
| extracted wiring and body capacitance (signoff pex, wiring_fF) | 2.52 pF | 2.69 pF | 2.88 pF |
| INH later than INL, tt and ss_hot, after extraction, 0.35 pF | 0.095, 0.106 ns | 0.076, 0.084 ns | 0.082, 0.090 ns |
| common-mode step, excursion toward dominant beyond the settled values, tt, 0.35 pF | 32.8 mV | 88.9 mV | 82.1 mV |

The column of commit 3ec6155 comes from `signoff run signoff/canrx.toml` and `python -m bierail.taps build/extracted/canrx_divider.spice --layout build/gds/canrx_divider.gds` at that commit. In the column of commit 86f4e16 the area and wiring come from the `signoff run` of `.ci/run` on a clone of that commit, the track counts from `make`, and the skew and step from the pytest run above. The islands charge through their diodes at slightly different rates on the two sides, which is most of the larger common-mode step.

## Open and shorted pins

With the bus pins open or shorted together the receiver reads recessive. With only CANL open and CANH recessive, CANL floats to about 0.41 VREFP and the receiver reads dominant once CANH passes about 2 V. This was worked by hand in the design review, and the open-pin bench case is still on signoff/pending. The sampled under-current detector of a later block is meant to flag that case.
