# Divider body stress

The input divider's pin-side T units are rppd resistors, and the kit's LVS deck extracts each one with its
body. A body on the substrate puts the whole pin voltage from the unit's end to its body, so device_stress
read 16.0 V against the specification's 3.6 V. This study tried four ways to hold the bodies, and the divider
now puts each T unit on its own n-well island (variant 2 below).

## How a variant is judged

A variant passes only if, for either pin from -3 V to 16 V, powered and with VDD and VREFP at 0 V, at every
corner of the specification:

| condition | bound |
| --- | --- |
| device_stress, every terminal pair that the kit's LVS deck extracts (rppd and rhigh ends and bodies, dpantenna) | 3.6 V |
| forward voltage of any junction to the substrate or to a tub | 0.3 V |
| reverse voltage of any junction | 80 % of the breakdown of the kit's model as drawn, at the corner's temperature |
| the same through a pin step from 16 V to -3 V in 1 us and back, powered, the other pin at 2.5 V | as above |
| tap delay at ss_hot after extraction, both edges | 20 ns |
| threshold sigma at 7 V common mode | 12 mV |

The stress bench (`python -m bierail.checks.stress canrx_divider --layout build/gds/canrx_divider.gds`, run by
`signoff run signoff/canrx.toml` at each corner) adds the junctions that extraction leaves out. It reads every
n-well island from the GDS, with its area, perimeter and PWell:block enclosure xd, and puts the kit's
ddnwpsub on the island's net. The bench prints the junction figures apart from max_v and exits with a failure
when a junction condition breaks, so the junction check gates CI through the device_stress row.

Two things about the kit's ddnwpsub shape the numbers:

- Its edge breakdown depends on xd: 13.54 V below 0.6 um and 31.53 V at 1 um at 27 C. ngspice raises it with
  temperature (28.99 V at -55 C and 34.56 V at 125 C for xd = 1 um). These are the sizing's model figures in
  the record at commit 86f4e16. `pytest -s tests/test_divider_islands.py` at that commit reads 13.45 V,
  31.42 V and 28.91 V at 1 uA from ngspice for the first three.
- For xd of 0.6 um and more it does not converge in ngspice above about 70 C (68 C at xd = 1 um, from
  `python -m bierail.checks.junctions scan --xd 1.0` at commit 86f4e16). At ss_hot and fs_hot the bench leaves the kit's junction out and puts
  in its place two diodes of its own that carry the model's area and side capacitance, held at 27 C, with no
  DC current. The junction voltages are still judged there, but the junction currents are not measured.

## Variants

| figure | 1: bodies on the substrate | 2a: islands tied to their own segment | 2: islands, p+ diode and rhigh ladder | 3: isolated p-wells in tubs |
| --- | --- | --- | --- | --- |
| how it was run | layout, extracted | schematic with ddnwpsub added | layout, extracted, junctions from the GDS | schematic with isolbox, three tub biases |
| device_stress, DC grid and steps | 16.0 V | 3.6 V (VREFP on an A unit's body at ff_cold) | 3.597 V (VREFP on an A unit's body at ff_cold) | 3.6 V (same A unit) |
| largest forward junction voltage | none drawn | 3.0 V, island at the pin with the pin at -3 V powered | 0.170 V at 0.11 uA (ff_cold, during the step) | tie: 0.81 V p-well to tub; or: 0.73 V p-well to tub; short: 0.03 V |
| largest reverse junction voltage over breakdown | none drawn | 16.0 V of 31.53 V (51 %) | 14.11 V of 28.99 V (49 %, sf_cold) | or: 14.3 V on the VREFP diode against 9.71 V allowed |
| pin step | passes (16.0 V as on the grid) | not converged in ngspice | 3.000 V | tie: stops at 1.95 us |
| tap delay at ss_hot after extraction | 12.83 ns, 17.85 ns | not drawn | 11.58 ns, 18.36 ns | not drawn |
| threshold sigma at 7 V, sizing | 10.87 mV | not sized | 11.99 mV | not sized |
| area inside the guard ring | 21,809 um2 | not drawn | 29,922 um2 | not drawn |
| DRC, LVS | pass, pass | not drawn | pass, pass | not drawn |
| verdict | fails device_stress | fails the forward condition | passes | tie and or fail the forward condition; short is variant 2 in a larger well |

Where the figures come from:

| variant | commit | command |
| --- | --- | --- |
| 1 | 679c5ba | `signoff run signoff/canrx.toml`; `python -m bierail.taps build/extracted/canrx_divider.spice --corner ss_hot` |
| 2a | 3ec6155 | `python study/divider_body/islands.py` (tt, sf_cold, ff_cold; DC grid alone, the steps stop with a time step too small) |
| 2 | 3ec6155 | `signoff run signoff/canrx.toml`; `python -m bierail.taps build/extracted/canrx_divider.spice --corner ss_hot --layout build/gds/canrx_divider.gds` |
| 3 | 9049eff | `python study/divider_body/tubs.py` (tt, sf_cold, ff_cold); its README holds the figures per scheme and corner |

## The chosen divider by corner

The stress bench on the extracted layout with the island junctions from the GDS, `signoff run
signoff/canrx.toml` at 3ec6155. At ss_hot and fs_hot the junctions carry the capacitance stand-in.

| corner | max_v | step_max_v | junction forward | junction reverse over breakdown | drawn diode forward | junction check |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3.298 V | 3.000 V | 0.015 V | 14.04 V of 31.53 V | 2.09 V | pass |
| ss_hot | 3.004 V | 3.000 V | 0.030 V | 14.12 V of 34.56 V | 2.01 V | pass |
| ff_cold | 3.597 V | 3.000 V | 0.170 V, 0.11 uA | 13.90 V of 28.99 V | 2.24 V | pass |
| sf_cold | 3.005 V | 3.000 V | 0.084 V | 14.11 V of 28.99 V | 2.00 V | pass |
| fs_hot | 3.597 V | 3.000 V | 0.094 V | 13.93 V of 34.56 V | 2.22 V | pass |

The tap benches on the same extracted netlist, `python -m bierail.taps build/extracted/canrx_divider.spice
--corner C --layout build/gds/canrx_divider.gds`:

| corner | tap delay, dominant | tap delay, recessive | skew | common-mode step, toward dominant and recessive |
| --- | --- | --- | --- | --- |
| tt | 11.75 ns | 15.14 ns | 0.076 ns | 88.9 mV, 40.0 mV |
| sf_cold | 9.95 ns | 15.56 ns | 0.059 ns | 91.3 mV, 51.8 mV |
| ss_hot | 11.58 ns | 18.36 ns | 0.084 ns | 89.6 mV, 39.9 mV |

The common-mode step counts only the excursion beyond the settled values before and after the edge, because
the islands move the settled tap difference with the common mode. The substrate divider gave 32.8 mV at tt.

## Why the chosen scheme works

With a pin at -3 V every unit on the substrate sees at most 3 V, so only positive pins need the bodies to
follow. Each island therefore has to sit near its unit's voltage when that is positive, and near 0 V when it
is negative. A p+ diode from the unit's pin-side end charges the island, and the ladder of rhigh units from
island to island down to VSS discharges it. The ladder is fast enough (1 x 60 um rungs) for the island to
follow a pin falling from 16 V to -3 V in 1 us, and no island goes below VSS, so no junction to the substrate
is forward-biased. The pin-side island sits about 2 V under a 16 V pin (13.98 V in the same pytest run at
commit 86f4e16), because the kit's dpantenna at 0.78 x 0.78 um carries a large series resistance.

Variant 2a forward-biases every island whose segment goes below VSS, which a pin at bus common mode -2 V
already does. In variant 3 a tub charged through a diode sits one diode drop under its source, so its p-well
forward-biases into it whenever a unit carries less than a diode drop, which happens in normal operation.

## What the islands cost

| effect | figure | source |
| --- | --- | --- |
| area inside the guard ring | 21,809 um2 to 29,922 um2 | `signoff run` at 679c5ba and 3ec6155 |
| threshold at 2.5 V and 7 V common mode, tt | 678.3 mV and 675.0 mV against 700.1 mV at -2 V | sizing record at 52b14ca, checked against ngspice in tests/test_divider_islands.py |
| threshold sigma at 7 V, the rungs' mismatch included | 11.99 mV | sizing record at 52b14ca |
| input resistance at 2.5 V, tt | 129.5 kohm | sizing record at 52b14ca, tests/test_rin.py |
| tap delay | the islands' junction capacitance hangs on the T nodes through the diodes, so the units are shorter (1.1 x 83.6 um) | sizing record at 52b14ca |

The diodes load the T strings once a pin is positive, so the threshold falls by 25 mV at tt and 7 V common
mode (sizing record at 52b14ca). That is inside the specification's 500 mV to 900 mV window, and the sizing checks every corner with it.
