# bierail

bierail sizes and draws CAN bus receiver front ends on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). The first block is the receiver canrx. Its bus pins feed a matched rppd divider that squeezes the -3 V to 16 V pin range into the supply, and the two taps drive a comparator with a constant-gm complementary input stage, a hysteresis latch and an inverter chain onto RXD. Today the divider is built and signed off as a cell. The comparator, bias, latch and output stages are still open, and signoff/pending lists each of them.

## The input divider

Each bus pin has a top string R_T from the pin to its tap and three arms from the tap: R_A to VREFP, R_B to VSS and R_X, which goes to VSS on the CANH side and to VREFP on the CANL side. Every arm is a series and parallel array of one rppd unit, so both taps see the same conductance and the same ratio k. The comparator switches where V(CANH) - V(CANL) = (R_T / R_X) VREFP, independent of the common mode.

| port | direction | notes |
| --- | --- | --- |
| CANH, CANL | input | bus pins, -3 V to 16 V, powered or not |
| INH, INL | output | taps to the comparator, 0.8 V to 2.2 V over the bus common-mode range |
| VREFP | supply | top of the arms, equal to VDD |
| VSS | ground | substrate and the p+ guard ring |

`bierail size divider` chooses the unit counts and the unit size from the specification (signoff/canrx.limits.toml) and the design targets (design/canrx.toml). It holds every tap, drain, well and segment voltage at least 0.3 V inside the 3.6 V device limit, sizes the resistor area so that the divider's one-sigma share of the threshold stays at or below 12 mV at -2 V and 7 V common mode, and picks the longest unit whose tap still settles in time at ss_hot with wcs resistors and 0.35 pF per tap. The result is in design/canrx.sizing.json.

| figure | predicted | second simulation |
| --- | --- | --- |
| units and unit size | 134 rppd of 1.0 um x 114.2 um (29.4 kohm), 7 top segments a side, 15,300 um2 of body | |
| k, threshold ratio R_T / R_X | 0.1126, 0.2121 | |
| threshold at VREFP 3.0, 3.3, 3.6 V | 636.4, 700.0, 763.6 mV | 700.0 mV at 3.3 V and 7 V common mode (ngspice DC, tt) |
| divider threshold sigma at -2 V, 7 V | 6.21, 10.16 mV | 10.3 mV at 7 V (ngspice Monte Carlo, 120 samples) |
| tap delay at ss_hot, dominant and recessive | 12.75, 17.98 ns | 12.75, 17.87 ns (ngspice transient) |
| input resistance at tt, at ff_cold | 232.0, 206.6 kohm | equal within 0.2 % at ff_cold (ngspice DC) |
| VREFP current, worst (ff_cold, bus at -2 V, VREFP 3.6 V) | 86.9 uA | equal within 0.2 % (ngspice DC) |

The second-simulation column comes from tests/test_divider_ngspice.py, which runs each of those decks on cells/canrx_divider.spice.

With the bus pins open or shorted together the receiver reads recessive. With only CANL open and CANH recessive, CANL floats to about 0.41 VREFP and the receiver reads dominant once CANH passes about 2 V. The sampled under-current detector of a later block is meant to flag that case.

## Setting up and testing

You need the IHP SG13G2 kit under PDK_ROOT, ngspice, KLayout, Magic, Netgen and the sign-off command `signoff`. The project does not make its own sign-off: `signoff` runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists and holds each figure against the specification. Only its last line SIGNOFF PASS means that the block is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make          # installs the Python packages and builds the record, netlists and layouts into build/
    make test     # runs the unit tests, then signoff run signoff/canrx.toml, then prints signoff/pending

`make update` copies the built sizing record and netlists over the committed ones after a change to the sizing or a template. Sign-off compares the committed files with the built ones and fails when they differ.

Every package that the project names is served: laygo2, Jinja2, NumPy and matplotlib (which laygo2 imports) come from PyPI, and the layout step runs inside KLayout's own Python, which gets laygo2 as well.

| step | command | output |
| --- | --- | --- |
| sizing | `bierail size divider` | design/canrx.sizing.json |
| netlists | `bierail netlist` | cells/CELL.spice from templates/CELL.spice.j2 |
| layout | `bierail layout` | build/gds/CELL.gds, laygo2 on the kit's SG13_dev PCells inside `klayout -zz` |

## Open items

signoff/pending holds every specification row that is not met yet and every cell, bench, view, check and planted fault that is not built yet. CI prints it after each run, and no release is cut while it holds a row.
