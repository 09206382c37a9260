# bierail

bierail sizes and draws CAN bus receiver front ends on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). The first block is the receiver canrx. Its bus pins feed a matched rppd divider that squeezes the -3 V to 16 V pin range into the supply, and the two taps drive a comparator with a constant-gm complementary input stage, a hysteresis latch and an inverter chain onto RXD. Today the divider is built and signed off as a cell. The comparator, bias, latch and output stages are still open, and signoff/pending lists each of them.

## The input divider

Each bus pin has a top string R_T from the pin to its tap and three arms from the tap: R_A to VREFP, R_B to VSS and R_X, which goes to VSS on the CANH side and to VREFP on the CANL side. Every arm is a series and parallel array of one rppd unit, so both taps see the same conductance and the same ratio k. The comparator switches where V(CANH) - V(CANL) = (R_T / R_X) VREFP, independent of the common mode.

| port | direction | notes |
| --- | --- | --- |
| CANH, CANL | input | bus pins, -3 V to 16 V, powered or not |
| INH, INL | output | taps to the comparator, 0.82 V to 2.05 V at the threshold over the bus common-mode range (tap_window in the sizing record) |
| VREFP | supply | top of the arms, equal to VDD |
| VSS | ground | substrate and the p+ guard ring |

`bierail size divider` chooses the unit counts and the unit size from the specification (signoff/canrx.limits.toml) and the design targets (design/canrx.toml). It holds every tap, drain, well and segment voltage at least 0.3 V inside the 3.6 V device limit, sizes the resistor area so that the divider's one-sigma share of the threshold stays at or below 12 mV at -2 V and 7 V common mode, and picks the longest unit whose tap still settles within 18 ns at ss_hot with wcs resistors and 0.35 pF per tap. The delay model scales the resistor model's capacitance by 3.0 for the wiring that the layout adds, a scale fitted on the extracted island layout. The sizing refuses a specification that no divider can hold: a corner's VDD above the device_stress limit, a threshold outside the window of a vth row at any corner, or a row value of the wrong type. The result is in design/canrx.sizing.json.

The pin-side T units sit on n-well islands, one unit to an island, so that no unit has the pin voltage from its end to its body (doc/divider_body_stress.md holds the study). A p+ diode (dpantenna) from each unit's pin-side end charges its island, and a ladder of rhigh rungs (1 um x 60 um) from island to island down to VSS discharges it. The sizing models the islands at every corner: each island's voltage over the pin range and through a pin step from 16 V to -3 V in 1 us, the diodes' and rungs' share of the input resistance and of the threshold, the rungs' mismatch in the threshold sigma, and the island junctions' capacitance in the tap delay. It refuses a divider whose islands put more than 3.3 V from a unit's end to its island, forward-bias an island by more than 0.3 V, or reverse-bias one past 80 % of the kit's breakdown for its PWell:block enclosure.

| figure | predicted | second simulation |
| --- | --- | --- |
| units and unit size | 134 rppd of 1.1 um x 83.6 um (19.61 kohm), 7 top segments a side on islands | |
| k, threshold ratio R_T / R_X | 0.1126, 0.2121 | |
| threshold at VREFP 3.0, 3.3, 3.6 V, common mode -2 V | 636.4, 700.0, 763.6 mV | |
| threshold at 3.3 V, common mode 2.5 V and 7 V (the diodes conduct) | 678.3, 675.0 mV | 678.26, 675.00 mV (ngspice DC, tt) |
| divider threshold sigma at -2 V, 7 V | 6.82, 11.99 mV | 11.52 mV at 7 V (ngspice Monte Carlo, 120 samples) |
| island voltages with CANH at 16 V, unpowered | 3.645 V to 13.97 V | the same within 1 mV (ngspice DC, tt) |
| largest voltage from a unit's end to its island through the pin step | 3.0 V | 3.000 V (ngspice transient, tt) |
| tap delay at tt, dominant and recessive, schematic with the island junctions | 9.37, 11.26 ns | 8.84, 11.50 ns (ngspice transient) |
| tap delay at ss_hot after extraction (model capacitance times 3.0) | 11.94, 17.98 ns | 11.58, 18.36 ns (transient of the netlist from `signoff extract` with the junctions from the layout) |
| tap delay at tt after extraction | 12.19, 14.59 ns | 11.75, 15.14 ns (same) |
| input resistance at 2.5 V, tt and ff_cold | 129.5, 115.5 kohm | 129.48, 115.47 kohm (ngspice DC) |
| VREFP current, worst (ff_cold, bus at -2 V, VREFP 3.6 V) | 130.3 uA | 130.32 uA (ngspice DC) |
| largest voltage between the ends of one unit, tt | 2.122 V | the stress bench on the schematic |

The table holds the divider as sized at commit 52b14ca, for 0.35 pF per tap. Since then the input stage's largest gate capacitance, 0.385 pF per tap, sizes the divider (`load_from` in the record), which re-sized the unit to 1.0 um x 67.2 um (17.33 kohm) and raised the worst VREFP current to 139.3 uA; the tests named below make the same comparisons on every run. The second-simulation column comes from `pytest -s tests/test_divider_ngspice.py tests/test_divider_islands.py tests/test_stress.py` at commit 52b14ca, which runs each of those decks on cells/canrx_divider.spice (with the island junctions added at their planned size) or on the netlist from `signoff extract`. The kit's island junction does not converge above 68 C, so the schematic delay runs at tt and sf_cold only.

### Matched taps

The layout is a single row of units placed as a mirror image about its centre, with H and L swapped. Its channel tracks follow the same mirror: a net and its mirror image share a track wherever their spans stay apart, and only the few pairs that meet at the centre take a track each. The two taps run side by side between a ground shield and the ground track, so that each tap has ground on one side and the other tap on the other. `build/venv/bin/python -m bierail.taps NETLIST --corner CORNER` prints the tap delays, the skew between the taps with both pins stepped together, and the largest excursion of V(INH) - V(INL) while both pins step from -2 V to 7 V and back in 5 ns, referred to the bus by 1/k.

| figure on the extracted divider, 0.35 pF per tap | tracks assigned left to right (commit 56a14df) | mirrored tracks (commit 587d703) |
| --- | --- | --- |
| INH later than INL, tt and ss_hot | 0.873, 0.977 ns | 0.095, 0.106 ns |
| common-mode step, largest excursion toward dominant, tt and ss_hot | 335.7, 337.3 mV | 32.8, 33.0 mV |
| area, as signoff measures it | 20,811 um2 | 21,809 um2 |

Both columns come from `python -m bierail.taps` on the netlist from `signoff extract` of the layout that each commit draws. The mirrored layout has 13 tracks above the row and 9 below, five more than before.

### Islands in the layout

With the islands body scheme (`body_scheme` in design/canrx.toml) each pin-side T unit sits in an NWell of its own, 4.0 um x 86.87 um for the 1.1 um x 83.6 um unit (347.48 um2, 181.74 um around). Beside the unit, on the side away from its H-L partner, a ladder column holds the island's rhigh rung at the end away from the diode and an n+ tie (ntap1, 1 um x 2 um) at the diode's end, joined by Metal1 that carries the island net's text on Metal1.text (isl_h1 ... isl_l7). The dpantenna diode, with the kit's diode marker, sits just outside the row on the unit's pin-side Metal1 drop, inside the same NWell and under the channel tracks, 2 um from the tie (LU.a asks for 20 um). A PWell:block ring (46/21) 1.0 um wide encloses every NWell by island_xd_um on every side and stays off the diode marker. Neighbouring rings keep 1.8 um of p-well between them (NW.b1), and a ring keeps 0.5 um from a neighbour's poly. The foot of each ladder, the rhigh from lad_h or lad_l to VSS, stands on the substrate beside island 1, and is labelled with its net. The rungs' nets take channel tracks like any other net, mirrored with their L images. The layout generator reads all of this from the netlist and refuses a unit whose body is neither VSS nor an island with one diode from one of the unit's ends and one rung to another island or to a foot. A netlist of the substrate scheme draws the layout it drew before, line for line.

| figure | substrate (commit 587d703) | islands |
| --- | --- | --- |
| area inside the guard ring, as signoff measures it | 21,809 um2 | 29,922 um2 |
| channel tracks above and below the row | 13, 9 | 17, 10 |
| extracted wiring and body capacitance (signoff pex, wiring_fF) | 2.52 pF | 2.69 pF |
| INH later than INL, tt and ss_hot, after extraction | 0.095, 0.106 ns | 0.076, 0.084 ns |
| common-mode step, excursion toward dominant beyond the settled values, tt | 32.8 mV | 88.9 mV |

The islands column comes from `signoff run signoff/canrx.toml` and `python -m bierail.taps build/extracted/canrx_divider.spice --layout build/gds/canrx_divider.gds` at commit 3ec6155. The islands charge through their diodes at slightly different rates on the two sides, which is most of the larger common-mode step.

With the bus pins open or shorted together the receiver reads recessive. With only CANL open and CANH recessive, CANL floats to about 0.41 VREFP and the receiver reads dominant once CANH passes about 2 V (worked by hand in the design review; the open-pin bench case is still on signoff/pending). The sampled under-current detector of a later block is meant to flag that case.

## The input stage and its bias

The comparator's input stage takes both taps into an NMOS pair and a PMOS pair and sums them in a folded cascode. At the bottom of the tap window only the PMOS pair conducts and at the top only the NMOS pair. A current switch between them hands the PMOS tail to the NMOS pair through a mirror as the common mode rises, so that the summed transconductance stays flat. Each PMOS pair and the switch sit in an n-well on their common source, and the cascode gates keep the NMOS pair's drains 0.8 V under VDD, so that no gate sees more than 3.6 V in the split supply states.

| port of canrx_input_stage | direction | meaning |
| --- | --- | --- |
| INH, INL | input | the divider's taps |
| OUTH, OUTL | output | folded-cascode currents to the latch; OUTH falls as INH rises |
| VDD, VSS | supply | 3.0 V to 3.6 V, ground |
| VBN, VBP | input | gate voltages of the NMOS and PMOS current sources, from canrx_bias |
| VCN, VCP | input | NMOS and PMOS cascode gates, from canrx_bias |
| VSW | input | the switch reference, from canrx_bias |

canrx_bias is a beta multiplier, its wide NMOS four times the diode with an rppd resistor under it, and a start-up branch: a stack of four long PMOS holds a node high until four times the bias current pulls it down, and while it is high an NMOS pulls the PMOS mirror's gate low. Every current source of the stage mirrors the bias unit, and the latch is to mirror VBN as well, never the steered tails. VSW is a fraction of VDD from an rhigh pair, so it follows the taps, which follow VREFP.

`bierail size input-stage` sizes both cells from the gm/ID tables and the divider's ratio in the record, and writes the input_stage section of design/canrx.sizing.json. It tries every pair gm/ID and steering ratio that design/canrx.toml lists, works out each corner's operating point at the 11 common-mode points from -2 V to 7 V (the PMOS tail shared between the pair and the switch by the common source, the switch's share mirrored into the NMOS pair), and keeps the choice of least tap capacitance whose gm spread stays within the target at every corner. The pairs, their protection cascodes and the unit current sources get an even number of fingers, so that each matched pair's halves can share a centroid in both directions at the tabled finger width. It sizes the cascode diodes from the tables so that the folding devices keep their drain-source voltages, fits the bias resistor to the unit current at tt, and refuses a stage whose switching point leaves the tap window, whose window ends are served by both pairs, whose tail or mirror lacks 0.1 V of headroom over vdsat at the lowest supply, or whose NMOS gate sees more than 3.3 V to its drain with VDD at 3.6 V and VREFP at 0 V. `make` sizes the divider, then the input stage, then the divider again with the stage's tap capacitance as its load.

| figure, from the sizing record | value |
| --- | --- |
| pairs | PMOS 130 um / 1 um, NMOS 30 um / 1 um, at gm/ID 20 and 1:1 steering, the NMOS pair under protection cascodes |
| gm spread over -2 V to 7 V, worst corner | 18.0 % at fs_hot (13.9 % at tt) |
| switching point of the tap common mode | 1.33 V (sf_cold) to 1.61 V (fs_hot) |
| tap capacitance, largest | 385 fF (ff_cold) |
| bias unit current | 4.21 uA (sf_cold) to 6.20 uA (fs_hot), 5.00 uA at tt |
| core current, comparator and bias without the latch, start-up stack included | 69.6 uA at tt, 85.7 uA at fs_hot |
| start-up stack current | 1.56 uA (ss_hot) to 4.45 uA (ff_cold), 2.69 uA at tt |
| input-referred offset, one sigma | 2.79 mV at the tap, 24.8 mV at the bus (tt, 5.2 V common mode), against the budget's 1.6 mV |

`bierail verify` (below) holds these predictions against ngspice.

### The drawn input stage

`bierail layout canrx_input_stage` draws the stage from build/cells/canrx_input_stage.spice, reading every width, length, finger count and net from the netlist. Every transistor is a row of single-finger nmosHV or pmosHV PCells at its finger width, each with a poly contact above its channel, and each row ends in a dummy finger at both ends whose gate, drain and source sit on the ring's net, so LVS drops it as shorted. A matched half with an odd number of fingers would be drawn as twice as many fingers of half the width, because only an even count of units can share a centroid with its partner in both x and y. The sizing gives every matched device an even count, so the committed stage has none. Each net of a row runs on a Metal2 track over the row, and the tracks of one net meet on a Metal3 column. Every port is labelled on its column with a Metal3 pin, and every inner net that has a column carries a bare Metal3 label of its name, except sp (below).

The stage is four rings stacked bottom up, 57.9 um x 106.8 um as the generator reports it, which signoff measures as 6,297 um2 (`signoff run signoff/canrx.toml` in the CI run at commit cd69b88). Sign-off extracts it with R and C (parasitics = "rc"), as it does every drawn cell.

| ring | contents | ring type and net |
| --- | --- | --- |
| NMOS on VSS | folding sinks, mirror, NMOS and protection cascodes, XMPR1 | p+ to VSS |
| NMOS pair | XMN1 and XMN2, in the sub-cell canrx_input_stage_nmos_pair | p+ to VSS |
| PMOS pair | XMP1, XMP2 and the switch XMSW in an n-well on sp, in the sub-cell canrx_input_stage_pmos_pair | n+ to sp |
| PMOS on VDD | tail, folding sources, PMOS cascodes, XMPR2 in an n-well on VDD | n+ to VDD |

The PMOS pair's bulk in the netlist is its common source sp, so its n+ ring is tied to that net, which the generator reads from the netlist. Because sp is no port, the ring's Metal1 carries a bare sp label instead of a pin.

| matched halves | units per half | arrangement |
| --- | --- | --- |
| XMN1, XMN2 | 6 of 5 um x 1 um | two rows, ABBA... over BAAB... |
| XMP1, XMP2 | 26 of 5 um x 1 um | two rows, ABBA... over its swap |
| XMPF1, XMPF2 (folding sources) | 12 of 5 um x 2 um | two rows, ABBA... over its swap |
| XMNF1, XMNF2 (folding sinks) | 6 of 5 um x 2 um | two rows, ABBA... over its swap |
| XMNP1, XMNP2 | 6 of 5 um x 1 um | one row, ABBA... followed by its mirror image |
| XMNM1, XMNM2; XMNC1, XMNC2; XMPC1, XMPC2 | 4, 4 and 8 of 5 um | one row, ABBA... followed by its mirror image |

The two-dimensional arrangements cancel a linear gradient in x and in y, and the single rows cancel one along the row. The folding sinks and sources, whose mismatch enters the offset, always take at least two rows. A pair folds into more rows only when it would be wider than the longest single device in one row (XMSW). The generator refuses a netlist that holds anything but sg13_hv_nmos and sg13_hv_pmos, a device with m other than 1, fingers off the PCell's 10 nm grid or under the kit's minimum, a missing pair, switch or matched partner, matched halves of different sizes, and a switch outside the PMOS pair's well. A refused netlist leaves the earlier GDS in place.

`bierail check centroids GDS` reads back from the drawn GDS every matched group that the cell's sizing module lists in MATCHED_GROUPS, which for the stage are the eight pairs of the table above. Each half is listed as a transistor with its drain, gate and source nets, so that halves on one gate net, such as XMNF1 and XMNF2 on VBN, are told apart by their drains. The check follows each channel's poly and both of its diffusions through the contacts, metals and vias to the top cell's labels, pins and bare texts alike, and takes a channel as a unit of a half when its gate and diffusions reach that half's nets. A group passes when all of the following hold:

- No unit's gate or diffusion reaches a second label, which would be a short between the halves or to another net.
- Each half has at least one unit.
- The area-weighted centroids of the two halves lie within 0.1 um of each other in x and in y.
- In every row, the group's units have a dummy at both ends whose gate, drain and source are on the listed net, no farther from the end unit than the units' median pitch and 0.2 um.

The check prints one line a group. On the committed netlist every group reads as follows (`make centroids` at commit 206faf8).

| group | halves | units | dx, dy (um) | rows | dummies on |
| --- | --- | --- | --- | --- | --- |
| NMOS pair | XMN1, XMN2 | 6, 6 | 0.000, 0.000 | 2 | VSS |
| PMOS pair | XMP1, XMP2 | 26, 26 | 0.000, 0.000 | 2 | sp |
| folding sinks | XMNF1, XMNF2 | 6, 6 | 0.000, 0.000 | 2 | VSS |
| folding sources | XMPF1, XMPF2 | 12, 12 | 0.000, 0.000 | 2 | VDD |
| protection cascodes | XMNP1, XMNP2 | 6, 6 | 0.000, 0.000 | 1 | VSS |
| switch mirror | XMNM1, XMNM2 | 4, 4 | 0.000, 0.000 | 1 | VSS |
| NMOS cascodes | XMNC1, XMNC2 | 4, 4 | 0.000, 0.000 | 1 | VSS |
| PMOS cascodes | XMPC1, XMPC2 | 8, 8 | 0.000, 0.000 | 1 | VDD |

tests/test_input_stage_layout.py runs the check on the drawn stage and on copies that tests/cases/centroid_layouts.py edits from it. These move every unit of XMNF1 by 1 um, and by 0.09 um and 0.11 um in x and y, move XMN1 by 0.11 um and 0.09 um, delete XMNF2, delete or move the dummy at the end of a folding-sink row, and strap the INH and INL columns, or the fnh and fnl columns, together on Metal3. Each copy must print its own verdict line.

### The drawn bias cell

`bierail layout canrx_bias` draws the bias cell from build/cells/canrx_bias.spice and reads every size and net from it, as the input stage's generator does, with the same single-finger rows, tracks, columns and pins. The cell is nine rings stacked bottom up in one column, 38.8 um x 138.5 um as the generator reports it, which signoff measures as 5,392 um2 (the same run). Sign-off extracts it with capacitance alone, as it does the stage.

| ring | contents | ring type and net |
| --- | --- | --- |
| switch reference | XRS1 and XRS2, 23 rhigh units of 23.09 um x 0.5 um in one row, two dummies at each end | p+ to VSS |
| beta multiplier resistor | XRB, 5 rppd units of 12.78 um x 1 um in series, two dummies at each end | p+ to VSS |
| NMOS mirror | XMB1 and XMB2, with XMCP1 and XMCN2 in blocks of their own, in the sub-cell canrx_bias_nmos_mirror | p+ to VSS |
| start-up NMOS on VSS | XMS2 and XMS3 | p+ to VSS |
| PMOS mirror | XMB3 and XMB4, with XMCN1 and XMCP2 in blocks of their own, in an n-well on VDD | n+ to VDD |
| start-up PMOS on VDD, ss1, ss2, ss3 | XMS1a to XMS1d, each in an n-well on its own source | n+ to that source |

Each ring's devices sit in a sub-cell named after it (canrx_bias_startup_pmos_on_ss1, for example), so that `bierail check guard-rings` can hold each group to its own ring. The rings on ss1 to ss3 are tied to inner nets, and their Metal1 carries a bare label of that net.

The mirrors are matched as follows.

| mirror | units | arrangement |
| --- | --- | --- |
| XMB1 : XMB2, 1 : 4 | 2 and 8 of 5 um x 2 um | one row B B A B B B B A B B, a mirror image about its centre with drain and source swapped on the right |
| XMB3 : XMB4, 1 : 1 | 4 and 4 of 5 um x 2 um | two rows, ABBA over its swap |

When both halves of an unequal mirror have an odd number of fingers, each finger is cut in two, because a row that is its own mirror image can hold at most one odd count. Every row ends in a dummy at both ends, and the start-up devices never share a ring with a mirror.

A resistor is cut into series units of one length per row, because a head beside a longer neighbour's SalBlock breaks Sal.d. The generator picks the unit count that brings each resistor closest to its netlist length with units no longer than 20 um (rppd) or 25 um (rhigh). XRB is drawn at exactly 63.9 um. XRS1 and XRS2 come out 0.057 % long and 0.087 % short, which moves VSW by about 1 mV at 3.3 V and stays well inside LVS's 1 %, since LVS merges the series units before it compares sizes. The dummies have both heads on VSS, so LVS drops them.

The generator refuses a netlist that holds any device but sg13_hv_nmos, sg13_hv_pmos, rppd and rhigh, that lacks a mirror half, XRB, XRS1 or XRS2, whose mirror halves differ in finger size or do not share gate and bulk, or whose resistors are bent, multiplied, off the 10 nm grid or not on the substrate (VSS). A refused netlist leaves the earlier GDS in place.

Each unit of rppd adds the resistance of its two heads, so the drawn XRB is above the schematic's single resistor, and the extracted cell runs about 2.8 % below the schematic's current (`pytest -s tests/test_bias_layout.py -k current` at commit 06f866b, extracted with R and C).

| XMB1 current at tt, 27 C, VDD 3.3 V | value |
| --- | --- |
| sizing record (bias_unit_ua) | 4.999 uA |
| schematic, cells/canrx_bias.spice | 4.893 uA |
| extracted with R and C, from `make extract` | 4.755 uA (-2.81 % on the schematic, -4.88 % on the record) |

tests/test_bias_layout.py reads the drawn GDS back. It names every gate after the netlist transistor with its gate and diffusion nets, which it finds through the drawn metal from the labels, and holds the start-up devices out of the mirrors' rings and each mirror's drawn ratio to the netlist's. The mirrors themselves are read by `bierail check centroids`, which takes XMB1:XMB2 and XMB3:XMB4 from MATCHED_GROUPS in bierail/sizing/bias.py and holds them as it holds the stage's pairs. XMB1 and XMB2 have 2 and 8 units, and their centroids must still coincide. Both mirrors read 0.000 um in x and in y in the run above (XMB1 and XMB2 in one row with dummies on VSS, XMB3 and XMB4 in two rows with dummies on VDD). The test runs the check on the drawn cell and on copies that tests/cases/centroid_layouts.py edits (XMB1's units moved by 0.09 um and 0.11 um in x and y, XMB1 deleted, an end dummy deleted). It also compares the extracted XMB1 current with the schematic's and fails beyond 3 %. Run it with

    make extract
    build/venv/bin/python -m pytest -s tests/test_bias_layout.py

## Setting up and testing

You need the IHP SG13G2 kit under PDK_ROOT, ngspice, KLayout, Magic, Netgen and the sign-off command `signoff`. The project does not make its own sign-off: `signoff` runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists and holds each figure against the specification. Only its last line SIGNOFF PASS means that the block is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make          # makes the Python environments and builds the record, netlists and layouts into build/
    make test     # runs signoff run signoff/canrx.toml, then the unit tests, the ring and centroid checks and
                  # bierail verify on the schematics and on the extracted stage and bias, then prints
                  # signoff/pending

The unit tests and `make verify-extracted` read the divider, bias and input stage extracted with R and C from build/extracted. `make test` fills it with the netlists that the pex check of its own `signoff run` wrote (`bierail extracted`, which finds them in build/signoff/canrx/report.json), so one extraction serves sign-off and the tests. Outside `make test`, `make extract` runs `signoff extract` into the same folder. A test fails with a message naming `make extract` when a netlist is missing or older than its layout. `make test` runs the unit tests on two pytest workers (`WORKERS=N` sets another count), prints the 25 slowest, and times each of its steps. `make unit` runs the unit tests alone, after it has built the tables, layouts and extraction.

`make update` copies the built sizing record and netlists over the committed ones after a change to the sizing or a template. Sign-off compares the committed files with the built ones and fails when they differ.

Every package that the project names is served: laygo2, Jinja2, NumPy and matplotlib (which laygo2 imports) come from PyPI, and the layout step runs inside KLayout's own Python, which gets laygo2 as well.

Nothing is installed into a system interpreter, so on Debian you need the python3-venv package. `make` creates the venv build/venv from the `python3` on your PATH for bierail, pytest and the sign-off's commands (run bierail yourself as build/venv/bin/bierail), and the venv build/klayout-venv from /usr/bin/python3 (KLAYOUT_PYTHON), whose site-packages `bierail layout` passes to KLayout's own Python in KLAYOUT_PYTHONPATH.

| step | command | output |
| --- | --- | --- |
| tables | `bierail tables` | build/gmid/DEVICE_CORNER.npz |
| lookup | `bierail lookup DEVICE ...` | figures of one device at one bias, printed |
| sizing | `bierail size divider`, `bierail size input-stage` | design/canrx.sizing.json |
| netlists | `bierail netlist` | cells/CELL.spice from templates/CELL.spice.j2 |
| input stage check | `bierail verify` | a table of predicted and simulated figures, each judged against its bound, printed |
| layout | `bierail layout` | build/gds/CELL.gds, laygo2 on the kit's SG13_dev PCells inside `klayout -zz` |
| own layout checks | `bierail check guard-rings GDS`, `bierail check centroids GDS ...` or `--folder build/gds` | one verdict line a group, printed |
| netlists from sign-off | `bierail extracted CELL ...` | build/extracted/CELL.spice, copied from the netlists that the last `signoff run` extracted |

### CI time

CI runs `.ci/run`, which installs the apt packages, runs `make -j2` and then `make test`, each step timed. It must end within 60 minutes on a 2-core machine, and the project keeps it under 30 minutes. The table gives one run of `.ci/run` on a clean clone of commit ff7a7a4, pinned to two cores (`taskset -c 0,1`) of an 8-core machine whose other cores were busy, with an empty HOME. It was green and ended SIGNOFF OPEN, with every failing item on signoff/pending.

| step | time |
| --- | --- |
| apt packages | 4 s |
| `make -j2`: venvs, tables, sizing, netlists, layouts | 243 s |
| `signoff run`, whole | 656 s |
| of which lock, rebuilt, lvs, drc, pex | 0, 0, 19, 29, 78 s |
| of which spec (gm about 30 s, rin about 70 s, stress 394 s for five corners two at a time) | 564 s |
| of which faults (five planted faults) | 91 s |
| unit tests, two workers (494 passed, 1 listed expected failure) | 278 s |
| guard rings and centroids | 3 s |
| `bierail verify` on the schematics | 19 s |
| `bierail verify --extracted`, offset Monte Carlo included | 246 s |
| whole run | 1449 s (24.1 minutes) |

The stress bench is the largest single item. At fc4d273, before the stress grid ran as one sweep a state and the unit tests on two workers, the same kind of run took 2913 s.

## gm/ID tables

`bierail tables` runs one batch ngspice process for each corner of the kit's cornerMOShv.lib (tt, ss, ff, sf, fs). The models load once, one instance of each device and finger width shares the deck's sources, and the control loop steps the length, the temperature, the source-bulk voltage and the drain-source voltage and sweeps the gate. Corners run in parallel, one ngspice thread each, each in its own folder, as many at a time as the cores this process may use (`--jobs` sets another count). A run whose analyses did not happen at the stepped temperatures, or whose threshold did not fall from -55 C to 125 C, is refused and writes nothing. Each file is written under a temporary name and renamed only when every corner has passed, so a killed build never leaves a half-written table.

| axis | values |
| --- | --- |
| device | sg13_hv_nmos, sg13_hv_pmos, one finger each |
| finger width | 1, 2, 5, 10 um |
| temperature | -55, 27, 125 C |
| length | 0.45 um (NMOS) or 0.4 um (PMOS), then 0.6, 0.8, 1, 1.5, 2, 3, 5, 10 um |
| VSB | 0, 0.5, 1, 1.5, 2 V |
| VDS | 0.2, 0.5, 1, 1.65, 2.5, 3.3 V |
| VGS | 0 to 3.6 V in 25 mV steps |

Each build/gmid/DEVICE_CORNER.npz holds id, gm, gds and gmb per um of finger width, vth and vdsat, and the gate capacitances cgg and cgd per um. cgg and cgd are the totals that load a node: the model's intrinsic values plus the gate-source, gate-drain and gate-bulk overlaps. The intrinsic values are kept as cgg_intrinsic and cgd_intrinsic.

The model scales its current factor with the finger width, so look a device up at its own finger width and draw it in whole fingers of a tabled width. A lookup at an untabled width is refused. At -55 C a 2 um NMOS finger draws 29 % more per um than a 5 um one, which a single 5 um table would miss (tests/test_tables.py at commit ebb8c3b, L 1 um, VGS 0.9 V).

### Looking up a device

`bierail.gmid.Table.load(folder, device, corner)` reads a table once per process. `Table.point` gives every figure at one operating point, asked at a gm/ID, a current density or a VGS, and `Table.lookup` gives one figure over arrays of any of its inputs. Every lookup takes the temperature, length, VDS, VSB and finger width, and raises rather than extrapolate.

    bierail lookup sg13_hv_nmos --corner tt --temp 27 --length 1 --width 5 --vsb 0.25 --vds 1.65 --gm-id 8 12 18

| figure | unit | figure | unit |
| --- | --- | --- | --- |
| vgs | V | gm_gds | V/V |
| gm_id | 1/V | ft_hz (from the total cgg) | Hz |
| id_per_um | A/um | gmb_gm | |
| gm_per_um, gds_per_um | S/um | cgg_per_um, cgd_per_um (totals) | F/um |
| vth, vdsat | V | cgg_intrinsic_per_um, cgd_intrinsic_per_um | F/um |

Between grid points each neighbouring grid point is first taken to the asked gm/ID (or current density, or overdrive for a VGS lookup), and the figures are then blended with weights linear in temperature, log L, VSB and VDS. Currents, conductances, gains and capacitances are blended as logarithms. A neighbour at another temperature is read at the gm/ID scaled by the ratio of absolute temperatures, which keeps the inversion level. Blending whole curves at equal VGS is wrong here, because the threshold moves 85 mV to 205 mV per VSB step.

| figure | commit 5788195 (one width, curves blended at equal VGS) | commit ebb8c3b |
| --- | --- | --- |
| id/W error off the grid, median and worst, seed 1 (40 points) | 36.8 %, 97.5 % (6 points refused) | 2.5 %, 13.8 % |
| VGS error off the grid, median and worst, seed 1 | 46.9 mV, 197.6 mV | 3.3 mV, 17.4 mV |
| id/W and VGS error, seed 2 (100 points) | 38.7 %, 98.6 % and 57.0 mV, 295.8 mV (7 refused) | 2.1 %, 9.5 % and 3.2 mV, 14.0 mV |
| id/W and VGS error, seed 3 (60 points, all four widths) | | 2.0 %, 5.5 % and 3.4 mV, 15.4 mV |
| fT of sg13_hv_nmos, tt, 27 C, L 0.45 um, gm/ID 15 (AC gate current: 2.381 GHz) | 4.58 GHz | 2.380 GHz |
| Cgd of the same, per um (AC: 0.3467 fF) | 0.0168 fF | 0.3467 fF |
| fT and Cgd of sg13_hv_pmos, L 0.4 um, gm/ID 15 (AC: 678.2 MHz, 0.1650 fF) | 930 MHz, 0.0054 fF | 677.9 MHz, 0.1650 fF |

The after column comes from `python -m bierail.tables_check --seed N` and tests/test_tables.py at commit ebb8c3b. The before column comes from the same draws scored against the tables and lookup of commit 5788195, run by a script kept outside the repository. Most of the remaining error sits between the temperature grid points. At the tabled temperatures, where the sizing asks, `python -m bierail.tables_check --seed 2 --points 100 --tabled-temps` at commit 80749db gave 0.5 % median and 6.9 % worst on id/W, and 1.7 mV and 12.1 mV on VGS.

`build/venv/bin/python -m bierail.tables_check --seed N` scores a random draw of off-grid lookups against single-device ngspice runs at the same gm/ID and prints the median and worst errors. It is a score, not a gate, and its misses go on signoff/pending. `bierail tables --charts` draws gm/ID charts into the table folder.

## Benches, checks and planted faults

Sign-off runs these benches on the extracted cells at every corner of the specification. rin holds the divider alone, and stress the divider with the bias and the input stage on its taps.

| bench | what it does | prints |
| --- | --- | --- |
| rin (benches/rin.sp) | steps each pin by 0.1 V around 2.5 V with the other held | rin_h_kohm, rin_l_kohm, match_pct |
| threshold (benches/threshold.sp) | follows the whole hysteresis curve of the receiver in one DC sweep, then confirms each branch end with a transient held 10 mV either side of it (below) | vth_dom_mv, vth_rec_mv, hyst_mv |
| stress (`build/venv/bin/python -m bierail.stress canrx_divider --layout build/gds/canrx_divider.gds`) | every point of a grid of CANH and CANL from -3 V to 16 V in 0.5 V steps in each of four supply states (below), then a step on each pin from 16 V to -3 V and back, 1 us each way with 5 us holds, the other pin at 2.5 V and both supplies at the corner's VDD | max_v (every terminal pair of every device over the four grids and the steps), STATE_max_v for each supply state, ends_max_v and res_body_max_v (grids only), step_max_v, junctions_left_out, junction_fwd_max_v, junction_fwd_current_ua, junction_rev_max_v, junction_rev_ratio, diode_fwd_max_v, and the junction check's verdict |

The stress bench runs on the divider with the bias and the input stage hung on it, as the receiver joins them: INH and INL drive the input stage's pairs, VDD feeds the bias and the stage, VREFP feeds the divider, and the bias's VBN, VBP, VCN, VCP and VSW go to the stage. The bench names all three cells, so signoff puts their extracted netlists into $SIGNOFF_NETLIST. The bench attaches the two cells whenever the netlist or a file it includes holds both of them. If it holds one without the other, or either one with ports other than these, the bench fails. If it holds neither, the divider is stressed alone. The latch that will load OUTH and OUTL is not built, so in its place each output has 100 kohm to VDD / 2, more than the 10 to 20 kohm that a diode-connected latch input would present at the folding currents, so the outputs swing at least as far as they will with the latch.

| supply state | VDD | VREFP | what it stands for |
| --- | --- | --- | --- |
| powered | the corner's VDD | the corner's VDD | normal operation |
| unpowered | 0 V | 0 V | bus live, receiver off |
| split_vdd | 3.6 V | 0 V | a later reference on VREFP not yet up at power-up |
| split_vrefp | 0 V | 3.6 V | VDD gone while VREFP stays up |

The split states hold the live supply at 3.6 V, the highest VDD of the specification's corners, at every corner. Each state has its own line, STATE_max_v and the worst pair with its pin voltages, so you can see which state sets max_v. A cell without a VDD port sees only VREFP's level, so for the divider alone split_vdd matches unpowered and split_vrefp puts 3.6 V on VREFP.

Each state's grid is one back-and-forth DC sweep of an index. Two piecewise-linear tables of that index drive CANH and CANL, so that CANH runs up a row, CANL steps by 0.5 V, and CANH runs back down. Every point is one 0.5 V step of one pin from the point before it, so ngspice reaches each point from its neighbour, and at every whole index the pins sit exactly on grid values. The bench reads the pin voltages of every point back from the raw file and fails, naming the state and the point, when a state's sweep misses a grid point, visits one twice or leaves the grid. Only the first point of each grid and the operating point of each pin step are solved from nothing (three or four gmin-stepping runs a corner, each completed). The earlier nested sweep (`dc VH -3 16 0.5 VL -3 16 0.5`) sent CANH from 16 V back to -3 V at the head of every row, where ngspice needed gmin stepping 66 to 134 times a corner.

| figure, old nested sweep / one sweep a state | tt | ss_hot | ff_cold | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| max_v | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 |
| ends_max_v | 3.5997 / 3.5997 | 3.5997 / 3.5997 | 3.5997 / 3.5997 | 3.5997 / 3.5997 | 3.5997 / 3.5997 |
| res_body_max_v | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 |
| powered_max_v | 3.2998 / 3.2998 | 3.0021 / 3.0021 | 3.5998 / 3.5998 | 3.0022 / 3.0022 | 3.5998 / 3.5998 |
| unpowered_max_v | 3.0013 / 3.0013 | 3.0012 / 3.0012 | 3.0015 / 3.0015 | 3.0012 / 3.0012 | 3.0015 / 3.0015 |
| split_vdd_max_v | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 | 3.5998 / 3.5998 |
| split_vrefp_max_v | 3.5983 / 3.5983 | 3.5985 / 3.5985 | 3.5981 / 3.5981 | 3.5983 / 3.5983 | 3.5984 / 3.5984 |
| step_max_v | 3.2998 / 3.2998 | 3.0008 / 3.0008 | 3.5998 / 3.5998 | 3.0009 / 3.0009 | 3.5998 / 3.5998 |
| junction_fwd_max_v | 0.0843 / 0.0843 | 0.0886 / 0.0886 | 0.2123 / 0.2123 | 0.1892 / 0.1892 | 0.0897 / 0.0897 |
| junction_fwd_current_ua | 0.01365 / 0.01365 | not measured | 0.0925 / 0.0925 | 0.1125 / 0.1125 | not measured |
| junction_rev_max_v | 14.0606 / 14.0606 | 14.1410 / 14.1410 | 13.9108 / 13.9108 | 14.1329 / 14.1329 | 13.9431 / 13.9431 |
| junction_rev_ratio | 0.4460 / 0.4460 | 0.4092 / 0.4092 | 0.4798 / 0.4798 | 0.4875 / 0.4875 | 0.4035 / 0.4035 |
| diode_fwd_max_v | 2.0203 / 2.0203 | 1.9409 / 1.9410 | 2.1744 / 2.1744 | 1.9378 / 1.9378 | 2.1503 / 2.1503 |
| ngspice gmin-stepping runs | 98 / 4 | 69 / 3 | 134 / 4 | 127 / 4 | 66 / 3 |
| one corner on one core, s | 961 / 219 | 580 / 261 | 1237 / 241 | 1175 / 272 | 636 / 251 |

Both forms ran on the same netlists, the divider, bias and input stage extracted with R and C by `signoff extract` at commit c3cd267, with the bench of c3cd267 and of d95bf19, each corner's pair side by side on two cores of a loaded machine. No figure differs by more than 0.013 mV, so every state runs in one sweep. Single nodes at one grid point differ by up to 3.3 mV, on the input stage's high-impedance nodes (dnh, fph), where two solutions that each meet ngspice's tolerance may differ. The step rows come from d95bf19. At e9165a6 each pin step's operating point is solved at the step's first levels (16 V and 2.5 V) instead of 0 V, with the same step figures at tt and sf_cold. In the split_vdd state the supply itself lies across a bias device (3.5998 V), and the junction check passes at every corner.

Every drawn cell is extracted with R and C. The stage and bias were extracted with capacitance alone until the stress grid ran as one sweep a state, and R and C moved their figures very little:

| figure | capacitance alone | R and C |
| --- | --- | --- |
| device_stress, worst corner | 3.600 V (bench of 14678b9) | 3.5998 V (bench of d95bf19) |
| gm spread, tt / fs_hot | 13.24 % / 18.39 % (270d2bb) | 13.23 % / 18.38 % (c3cd267, the AC form of the gm bench) |
| offset sigma at the tap, extracted against the record | x1.013 to x1.069 (cd69b88) | x1.005 to x1.064 (e93ceb1) |
| XMB1 current at tt against the schematic | -2.41 % | -2.81 % (06f866b) |

The stress bench refuses a device line that it cannot classify. Wiring capacitors of the extracted netlist have no device terminals and are counted but not stressed. A drawn diode (dpantenna, dantenna) counts as one terminal pair and an isolbox as three.

Extraction leaves out the junction of each n-well island to the substrate. With `--layout` the bench reads the cell's GDS, takes every NWell (31/0) region without nBuLay under it as an island, names it by the one metal text inside it, and adds the kit's ddnwpsub with the island's area, perimeter and its enclosure by PWell block (46/21) as xd. A 0 V source in series measures each junction's current. The bench refuses a GDS with nBuLay, because tubs are not read yet. It also refuses an island without a label, with two labels, or with a label that names no net or a net that another island already names.

The kit's ddnwpsub stops converging in ngspice above a temperature that depends on xd. At xd = 1 um that is 68 C, so at the 125 C corners the bench leaves every junction out, puts in its place two diodes of its own that carry the model's area and side capacitance held at 27 C with no DC current, says so, and prints junctions_left_out. It still judges the island voltages, but the junction currents there are not measured (bierail:miss:island_junction_hot on signoff/pending).

| junction check limit | value |
| --- | --- |
| forward voltage of an island or tub junction | at most 0.3 V |
| reverse voltage over the edge breakdown at the corner's temperature | at most 80 % |

The bench prints `junction check: PASS` or `junction check: FAIL` with each broken limit, and exits 1 on a failure. A netlist whose resistor bodies or diode wells lie on a net without a junction fails the check, and so does the divider's schematic run without `--layout`.

`bierail check guard-rings GDS` checks that every group that a cell's sizing module lists lies inside a closed ring of Activ with the right implant, contacted to Metal1 with no gap over 5 um, and tied to the right net (p+ to VSS, n+ to VDD). A ring is tied to its net only through drawn metal (Metal1, the vias and the upper metals) that reaches one of the cell's ports for that net. A port is a pin shape such as Metal2.pin (10/2) with the net's text on the matching text layer (10/25), as LVS sees it, so a text on plain metal with no pin shape under it ties nothing. A ring also fails when the opposite implant is drawn over it (nSD over a p+ ring, pSD over an n+ ring), because the kit's LVS finds no tap there. `make test` runs the check on every built layout. For canrx_divider the group is every rppd body, inside a p+ ring to VSS. A group may also name a sub-cell, and then it is that sub-cell's shapes only, and a ring that also holds the same layers from outside the sub-cell is not the group's own. For canrx_input_stage the groups are the NMOS pair, in a p+ ring to VSS, and the PMOS pair with the switch, in an n+ ring to sp. A group whose net is no port (port false, as for sp) is tied when the ring's metal carries a bare text of that net and reaches no port.

| planted fault | patch | caught by |
| --- | --- | --- |
| open_divider_resistor | the layout generator leaves R_T segment XRT_H4 unconnected | lvs |
| missing_guard_ring | the layout generator drops the divider's guard ring | the guard-ring check |
| tables_without_temperature | the table deck stops stepping the temperature | `bierail tables`, which refuses the run |
| halved_nmos_pair | the input stage sizing halves the NMOS pair's width after it has written its predictions | `bierail verify`, on the NMOS pair's VGS |
| missing_nmos_pair_ring | the input stage's layout generator leaves out the NMOS pair's ring | the guard-ring check |
| reversed_latch_feedback | the latch template drives the steering devices XMH1 and XMH2 from DOMB and DOM | hysteresis_typical, once the latch is rendered from its sizing (pending until then) |

The bench figures above come from `signoff run signoff/canrx.toml` (all five corners) at commit 3ec6155. The drawn divider is 29,922 um2, with 2.69 pF of extracted wiring and body capacitance. device_stress reads at most 3.597 V (VREFP on an A unit's body at ff_cold and fs_hot), rin_match 0.056 % and rin_match_mc 0.331 %. With the extracted bias and input stage attached, `signoff sim signoff/canrx.toml stress` on the bench of commit 14678b9 reads device_stress 3.600 V at every corner, the supply itself across a bias device in the split_vdd state (VDD 3.6 V, VREFP 0 V), and the junction check passes at every corner. doc/design_review.rst keeps the design review's findings and the test or pending row that covers each.

### Input stage transconductance

benches/gm.sp holds the gm_flatness row. It feeds canrx_divider, canrx_bias and canrx_input_stage from the corner's supply and holds OUTH and OUTL at half the supply. It sweeps the bus common mode from 7 V down to -2 V in 0.1 V steps, so that every point starts from its neighbour's solution and only the 7 V point is solved from nothing. At each step a high-gain source sets the bus differential that holds INH 0.5 mV below and then 0.5 mV above INL, so each point is taken at its own balance, which is the receiver's threshold. The n-well islands move that balance with the common mode by 47 mV to 79 mV at the bus, so a fixed bus differential would leave some points several mV off balance at the taps. gm is the change in the differential output current (OUTL minus OUTH, so that gm comes out positive) over the change in the differential tap voltage. A point off the specification's 11, or one whose taps do not straddle the balance, leaves spread_pct out, so the row fails. The deck reads no device size.

An operating point or AC analysis at each point would solve it from nothing, and at sf_cold and -2 V that ends in ngspice's transient fallback. The deck shunts every node to ground by 1 Tohm (`.option rshunt`), because without it Newton fails at a dozen steps of the sweep on the extracted netlists and ngspice re-solves them from nothing, falling back at ff_cold and sf_cold. Where both run through, the shunt moves the spread by under 0.006 points.

| printed | meaning |
| --- | --- |
| `bus common mode V V, differential D mV: gm G uS` | one line a point, for information; no row reads it |
| spread_pct | highest gm minus lowest over their mean, in % |

Sign-off runs the row on the extracted netlists of all three cells. You can run the bench alone, on the schematics as well, or its test against the pairs' own gm:

    taskset -c 4,5 signoff sim signoff/canrx.toml gm --corner tt
    taskset -c 4,5 signoff sim signoff/canrx.toml gm --schematic --corner tt
    build/venv/bin/python -m pytest -s tests/test_gm_bench.py

| corner | extracted | schematic | sizing prediction | earlier AC form, extracted |
| --- | --- | --- | --- | --- |
| tt | 13.23 % | 13.34 % | 13.93 % | 13.23 % |
| ss_hot | 14.42 % | 14.46 % | 15.36 % | 14.42 % |
| ff_cold | 12.33 % | 12.59 % | 11.58 % | 12.33 % |
| sf_cold | 15.49 % | 15.88 % | 17.06 % | 15.49 % |
| fs_hot | 18.38 % | 18.40 % | 18.01 % | 18.38 % |

| bus common mode (V) | -2 | -1.1 | -0.2 | 0.7 | 1.6 | 2.5 | 3.4 | 4.3 | 5.2 | 6.1 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gm at tt, extracted (uS) | 95.99 | 95.97 | 95.96 | 96.08 | 97.79 | 108.31 | 109.34 | 103.40 | 103.01 | 103.32 | 103.60 |

The figures come from `signoff sim signoff/canrx.toml gm`, with and without `--schematic`, at commit 89e266c, on the three cells extracted with R and C. The earlier column is the AC form that this bench replaced (an operating point and a 1 kHz AC analysis at each point), run on the same netlists at commit c3cd267. The two agree within 0.004 points of spread and 0.005 % at every point. The row holds its 20 % at every corner, closest at fs_hot. tests/test_gm_bench.py holds the bench against the pairs' own gm and against the AC form at fs_hot.

### Receiver thresholds and hysteresis

benches/threshold.sp holds vth_dominant, vth_recessive, hysteresis, hysteresis_typical and the three _mc rows. It joins canrx_divider, canrx_bias, canrx_input_stage, canrx_latch and canrx_output as the receiver does, feeds VDD and VREFP from the corner's supply, and splits the bus differential about the row's common mode (vcm).

A sweep of the differential itself would have to jump to the other branch where each branch ends, and ngspice's restart from zero there failed gmin stepping, source stepping and its transient operating point at tt and -2 V. The deck therefore sweeps a path voltage and sets the differential to that path less 3 V times DOM over VDD. On either branch DOM sits at a rail, so the differential follows the path. Between the branch ends the path carries DOM across the supply while the differential goes back by the hysteresis. Every path voltage then has exactly one solution, as long as DOM moves by more than VDD / 3 per volt of differential between the branch ends (3.5 V/V to 3.7 V/V on the provisional latch), and the sweep continues from point to point along the whole curve. The path takes 1 mV steps where a branch may end (differential 450 mV to 950 mV) and 20 mV steps between. The dominant threshold is the highest differential before the curve turns back, and the recessive threshold the lowest after it.

| check on the curve | must hold |
| --- | --- |
| RXD on the recessive branch up to its end | above VDD / 2 |
| RXD on the dominant branch | below VDD / 2 |
| RXD past each threshold, where a sweep of the differential lands after the jump | within 10 % of its rail |
| largest move of DOM between neighbouring points | under 10 % of VDD (a 20 mV step moves it 1 % to 2 %) |

A DC branch can end where no transient reaches, so one transient then starts from the recessive state at 400 mV and holds the differential for 0.5 us at each of four levels. 10 mV short of the dominant threshold RXD must stay high, and 10 mV past it RXD must fall within the hold and stay low through the next hold, 10 mV over the recessive threshold. 10 mV under the recessive threshold RXD must rise within the hold and stay high to the end. The transient takes steps of at most 2 ns, Gear integration and 0.1 fF from every node to ground (`.option cshunt`), because with larger steps, trapezoidal integration or no cshunt some transients ended with a time step too small at the divider's island diodes as RXD switched.

| printed | meaning |
| --- | --- |
| dom_mv, rec_mv | the DC branch ends |
| curve_ok | 1 where the curve passed every check above |
| dom_short_ok, dom_past_ok, rec_past_ok | 1 for each bracket that held |
| dom_fall_ns, rec_rise_ns | RXD's edge after the ramp crossed the branch end, about 1e9 where RXD never crossed |
| vth_dom_mv, vth_rec_mv | the branch ends that their brackets confirm, 0 for one that they do not |
| hyst_mv | vth_dom_mv minus vth_rec_mv, 0 where either is 0 |

A curve without branch ends, such as the one of a latch whose feedback is reversed, prints every figure at 0 and runs no transient. After each run `build/venv/bin/python -m bierail.threshold` reads the run's log. It prints `curve_solves`, the times ngspice solved the curve from zero, and prints every figure again at 0 where ngspice fell back to its transient operating point, where gmin and source stepping both failed, or where the curve was solved from zero more than three times. The first point is always solved from zero. Because every path voltage has one solution, a restart lands where continuation would have, and one is accepted where the curve turns off each branch (sf_cold and 4 V takes two). The deck uses `.option noopiter`, so that every restart shows in the log as gmin stepping.

You can run the bench alone on the schematics, or its tests:

    taskset -c 2,3 signoff sim signoff/canrx.toml threshold --schematic --corner tt
    build/venv/bin/python -m pytest -s tests/test_threshold_bench.py tests/test_threshold_ramp.py tests/test_threshold_log.py

The branch ends of the provisional latch and output, dominant / recessive / difference in mV, from `signoff sim signoff/canrx.toml threshold --schematic` with the bench of commit 5b1244d:

| corner | -2 V | 0 V | 2.5 V | 5 V | 7 V |
| --- | --- | --- | --- | --- | --- |
| tt | 730.8 / 661.1 / 69.7 | 768.5 / 693.0 / 75.5 | 708.1 / 645.4 / 62.7 | 706.8 / 641.0 / 65.8 | 706.2 / 640.8 / 65.4 |
| ss_hot | 678.8 / 587.1 / 91.7 | 719.8 / 619.9 / 99.9 | 656.0 / 574.8 / 81.2 | 654.2 / 570.0 / 84.2 | 653.5 / 569.5 / 84.0 |
| ff_cold | 787.0 / 732.7 / 54.3 | 825.6 / 766.8 / 58.8 | 763.4 / 712.6 / 50.8 | 762.4 / 708.5 / 54.0 | 761.9 / 708.4 / 53.6 |
| sf_cold | 660.1 / 607.4 / 52.7 | 678.0 / 622.9 / 55.0 | 640.4 / 593.5 / 46.9 | 642.4 / 588.1 / 54.4 | 642.2 / 588.0 / 54.2 |
| fs_hot | 820.5 / 724.2 / 96.2 | 863.7 / 760.0 / 103.6 | 780.6 / 694.1 / 86.5 | 773.9 / 691.2 / 82.7 | 773.2 / 690.1 / 83.0 |

Over all 11 common modes the dominant ends lie from 640.4 mV to 863.7 mV and the differences from 46.8 mV to 103.6 mV. Every dominant bracket holds, so vth_dominant is met on the schematic. No recessive bracket holds: 10 mV under the branch end the provisional latch does not settle recessive, and RXD pulses high and falls back (about every 185 ns at tt and -2 V). vth_recessive and every hysteresis row therefore read 0 mV. The same latch with its steering devices XMH1 and XMH2 at 1 um instead of 5 um (tests/cases/latch_small_steering.spice) passed the recessive bracket at 34 of the 55 points (every corner from 3 V up, ss_hot at every common mode but 0 V, tt, sf_cold and fs_hot at 2.5 V, and fs_hot at 2 V) in a scratch run of this bench before it took cshunt. Under mismatch (30 samples at tt and -2 V, 2.5 V and 7 V) the dominant ends lie from 643.4 mV to 776.0 mV and the differences from 58.8 mV to 73.9 mV, and one run of the 90 ended in a time step too small in its brackets, so signoff took no value from it.

signoff makes 145 runs of the deck for these rows: one at each of the 55 corner and common-mode points, which hysteresis_typical shares, and 90 for the three _mc rows together. On two cores they took 10 minutes 51 s, 8.8 s a run on average (6.3 s to 15.1 s). The unit tests compare the DC branch ends with ramps through them, 10 mV/us on the dominant edge and 2.5 mV/us on the recessive one, where 10 mV/us moved RXD's edge by 2.3 mV. The recessive ends agree within 1.5 mV everywhere, but the dominant ends lie 2.3 mV to 3.2 mV above the ramp's fall at tt and 2.5 V, ff_cold and -2 V and five mismatch seeds, which is more than the 2 mV the tests allow (bierail:miss:threshold_dc_above_ramp).

## Checking the input stage against ngspice

`bierail verify` holds every figure that the sizing record predicts for the input stage against ngspice runs of the schematic netlists canrx_bias and canrx_input_stage. `make verify` runs it on the built record and build/cells, and `make test` runs it after the unit tests, so a failure fails CI. Run it yourself as

    build/venv/bin/python -m bierail.cli verify --record build/design/canrx.sizing.json --cells build/cells

Each corner gets one deck: the bias cell and the input stage with VDD at the corner's supply, OUTH and OUTL held at VDD/2, and the tap common mode swept from the highest of the record's 11 tap points down through the others in steps of about 10 mV, so that each point starts from the solution before it. gm, ids and VGS of XMP1 and XMN1, the current of the switch XMSW, the bias current from XMB1, the start-up stack's current from XMS1A, VSW and the VDD current are read from that sweep at the tap points. At each tap point an AC run then solves its operating point afresh. That operating point must draw the same VDD current as the sweep within 0.01 % and give the same VSW within 10 uV, or the run fails naming the corner and tap. Every deck shunts each node to ground through 1 Tohm and uses KLU. The offset runs on 120 copies of both cells with the kit's mismatch libraries at tt, ten copies a deck over twelve fixed seeds. The corner decks and the offset decks run two at a time, one ngspice thread each, and the runs take about 17 s on two cores (`make verify` at commit d8b72ec). The decks and their logs stay in build/verify.

| figure | how it is simulated | bound |
| --- | --- | --- |
| each pair's current, twice one device's | the continuation, at each common-mode point and corner | 15 % |
| each pair's gm, one device | the same | 10 % |
| each pair's VGS, one device | the same | 8 mV |
| summed gm | the same | 10 % |
| summed gm at the outputs | differential output current over the differential tap voltage at 1 MHz | 10 % |
| bias current (XMB1) | the continuation, the tap point farthest from the record | 12 % |
| start-up stack current (XMS1A) | the same | 15 % |
| switch reference VSW | the same | 5 mV |
| core current from VDD, largest over the common mode | the continuation, against the record's total, start-up stack included | 10 % |
| tap where XMSW takes half the PMOS tail | the same continuation, interpolated between its 10 mV steps, against switching_tap_v | 10 mV |
| tap capacitance, largest over the common mode | gate current at 1 MHz with the taps driven in opposite phase | 15 % |
| offset sigma at tt | the zero of the line through I(OUTH) - I(OUTL) at -2 and 2 mV, at each tap point, reached by one continuation and solved to reltol 1e-5 | 20 % |
| offset mean at tt | the same copies, against 0 | four standard errors of the mean, 0.77 mV to 1.02 mV for 120 copies |

Every figure keeps its sign. The deck takes gm_out so that a stage whose OUTH falls as INH rises reads positive, and PSP gives each conducting pair device a positive ids, gm and VGS, PMOS as NMOS. A gm of the right size and the wrong sign therefore fails, on the schematic and on the extracted netlists, and its failure line counts the points of the wrong sign.

A pair that carries less than 1 % of its largest current at that corner, in the record and in the run alike, is off, and its rows are skipped and listed with the currents. A pair that is on in only one of them is judged like any other point, so its current row fails (the failure line says "off in ngspice" or "on in ngspice") unless the two currents still agree within 15 %, which only happens just across the 1 % line. Where the record gives a conducting pair no gm, because the sizing read it below the tables' lowest density, its gm and VGS rows are skipped and its current is judged (the PMOS pair at fs_hot and 5.2 V).

The record predicts the tap at which XMSW takes half the PMOS tail (switching_tap_v), and the deck finds that point in its sweep from the currents of XMSW and XMP1.

Each bound is at least twice the farthest that the healthy design reads, so a figure at twice or half its prediction fails by far. The extracted tap capacitance includes the wiring, which the record leaves out. XMB1, XMS1A, the pair currents and the switching tap are not read on extracted netlists. For XMB1 tests/test_bias_layout.py reads the extracted cell 4.9 % under the record at tt.

| figure, farthest from the record | schematic, `make verify` | extracted, `make verify-extracted` | bound |
| --- | --- | --- | --- |
| each pair's current | x0.938 (NMOS pair, sf_cold, 1.6 V) | not read | 15 % |
| bias current (XMB1) | x0.966 (ss_hot) | not read | 12 % |
| start-up stack current (XMS1A) | x1.067 (sf_cold) | not read | 15 % |
| switch reference VSW | +0.6 mV (ff_cold) | -1.3 mV (tt) | 5 mV |
| core current from VDD | x0.971 (ss_hot) | x0.950 (ss_hot) | 10 % |
| tap where XMSW takes half the PMOS tail | +0.7 mV (tt) | not read | 10 mV |
| tap capacitance | x1.030 (ff_cold) | x1.068 (fs_hot) | 15 % |
| offset mean | +0.40 mV (5.2 V) | +0.37 mV (5.2 V) | 0.77 mV to 1.02 mV |

Both runs are of commit d8b72ec. With XMSW drawn at half or twice its width, the switching tap at tt moves by +37.2 mV and -31.8 mV and the pair currents in the handover fail as well (`pytest -s tests/test_verify.py -k resized` at commit 5eb5f92).

The VGS bound comes from the gm/ID tables. Halving a pair's width at its predicted current moves its VGS by 16.9 mV at the least (the NMOS pair at sf_cold, 1.6 V, near the handover) and by 27 mV to 50 mV where a pair carries its whole current. The bound of 8 mV sits below half the least of those shifts, so a pair drawn at half its width cannot pass. Each run reads the shifts again at the record's currents and fails if the bound is no longer below half.

A missing or garbled record section, a missing netlist, an ngspice failure, a printed figure that is missing, or a tap admittance that is not capacitive fails the command. A figure that is not a number fails its row.

`--pairs` runs only the corner decks and compares each pair's current, gm and VGS. The halved_nmos_pair fault runs it, in about 6 s.

With `--extracted` the same decks run on the netlists in build/extracted. Magic names the extracted devices by number, so only the figures read at the ports are compared: the summed gm at the outputs, VSW, the core current, the tap capacitance and the offset sigma and mean. The offset decks solve the same 120 copies at two differential levels. On seed 31 that agreed within 2.6 uV, extracted, and 2.1 uV, schematic, with a sweep every 2 mV from -16 mV to 16 mV, where the three-level sweep that it replaced was 20.7 uV off. An extracted offset deck takes 30 s to 49 s, and the whole extracted run about 5.5 minutes on two cores (commit e93ceb1). `make test` runs it after the schematic run.

    make extract
    build/venv/bin/python -m bierail.cli verify --extracted --record build/design/canrx.sizing.json

| supply current at commit e93ceb1 | tt | ss_hot | ff_cold | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| record, start-up stack included | 69.60 uA | 74.34 uA | 70.31 uA | 59.01 uA | 85.73 uA |
| schematic, `bierail verify` | 68.68 uA | 72.17 uA | 71.15 uA | 58.08 uA | 84.90 uA |
| extracted, `bierail verify --extracted` | 66.95 uA | 70.63 uA | 69.07 uA | 56.49 uA | 82.94 uA |
| start-up stack, record | 2.69 uA | 1.56 uA | 4.45 uA | 2.80 uA | 2.50 uA |
| start-up stack, schematic (XMS1A) | 2.83 uA | 1.66 uA | 4.60 uA | 2.99 uA | 2.59 uA |

The record stays within 3 % of the schematic at every corner. The rest of the gap comes from three places. The tables read the bias unit 0.2 % low to 3.5 % high against XMB1. The start-up stack's upper three devices sit in triode at 0.30 V to 0.41 V, between the tables' VDS points of 0.2 V and 0.5 V, so the stack is predicted 3 % to 7 % low. The branches counted at the unit current carry more in ngspice, because their mirror devices sit at other drain voltages (at sf_cold the protection diode draws 4.46 uA and the cascode diode 4.27 uA against 4.11 uA in XMB1). The extracted stage draws about 2.5 % less than the schematic, which is not located yet. At sf_cold an earlier deck of `bierail verify` read 66.3 uA, because its operating point at the lowest tap had come from ngspice's transient fallback. Reached by continuation the same point draws 58.08 uA.

## Adding a cell

A cell lives in files of its own name, and the shared code finds them by that name.

| file | holds |
| --- | --- |
| templates/CELL.spice.j2 | the cell's devices and nets, written once |
| bierail/sizing/NAME.py | CELL, the sizing (`size`, `record`, `summary`), `netlist_context` for the template, GUARD_RINGS, the groups that `bierail check guard-rings` holds to their rings, and MATCHED_GROUPS, the matched pairs that `bierail check centroids` reads back (`make centroids` checks every cell that lists them) |
| bierail/layout/NAME.py | `build(netlist, gds, cell)`, the laygo2 generator, which reads every size and net from the rendered netlist |
| bierail/layout/mos.py | shared by MOS cells: transistors read from a netlist, common-centroid and single-device blocks, groups in rings, tracks and columns |
| benches/ | the cell's decks, or a module run as a command bench |
| signoff/canrx.toml | a [[cell]] entry with the layout, schematic and ports, and the cell's [[bench]] and [[fault]] entries |

Once the files exist, `bierail size NAME`, `bierail netlist CELL` and `bierail layout CELL` work. Add the cell to CELLS in the Makefile, run `make update`, and list on signoff/pending whatever of it is not built yet.

## Open items

signoff/pending holds every specification row that is not met yet and every cell, bench, view, check and planted fault that is not built yet. CI prints it after each run, and no release is cut while it holds a row.
