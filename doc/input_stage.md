# Input stage and bias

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

| figure | value |
| --- | --- |
| pairs | PMOS 130 um / 1 um, NMOS 30 um / 1 um, at gm/ID 20 and 1:1 steering, the NMOS pair under protection cascodes |
| gm spread over -2 V to 7 V, worst corner | 17.9 % at fs_hot (14.1 % at tt) |
| switching point of the tap common mode | 1.33 V (sf_cold) to 1.61 V (fs_hot) |
| tap capacitance, largest | 385 fF (ff_cold) |
| bias unit current | 4.21 uA (sf_cold) to 6.16 uA (fs_hot), 5.00 uA at tt |
| core current, comparator and bias without the latch, start-up stack included | 69.7 uA at tt, 85.2 uA at fs_hot |
| start-up stack current | 1.66 uA (ss_hot) to 4.60 uA (ff_cold), 2.83 uA at tt |
| input-referred offset, one sigma | 2.79 mV at the tap, 24.8 mV at the bus (tt, 7 V common mode), against the budget's 1.6 mV |

The figures are those of the sizing record (design/canrx.sizing.json) at commit 86f4e16. `bierail verify` holds them against ngspice, as described below.

## The drawn input stage

`bierail layout canrx_input_stage` draws the stage from build/cells/canrx_input_stage.spice, reading every width, length, finger count and net from the netlist. Every transistor is a row of single-finger nmosHV or pmosHV PCells at its finger width, each with a poly contact above its channel, and each row ends in a dummy finger at both ends whose gate, drain and source sit on the ring's net, so LVS drops it as shorted. A matched half with an odd number of fingers would be drawn as twice as many fingers of half the width, because only an even count of units can share a centroid with its partner in both x and y. The sizing gives every matched device an even count, so the committed stage has none. Each net of a row runs on a Metal2 track over the row, and the tracks of one net meet on a Metal3 column. Every port is labelled on its column with a Metal3 pin, and every inner net that has a column carries a bare Metal3 label of its name, except sp (below).

The stage is four rings stacked bottom up, 57.92 um x 106.8 um as the generator reports it (`make` at commit 86f4e16), which signoff measures as 6,297 um2 (the `signoff run` of `.ci/run` on a clone of commit 86f4e16). Sign-off extracts it with R and C (parasitics = "rc"), as it does every drawn cell.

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

The check prints one line a group. On the committed netlist every group reads as follows (`make centroids` at commit 86f4e16).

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

## The drawn bias cell

`bierail layout canrx_bias` draws the bias cell from build/cells/canrx_bias.spice and reads every size and net from it, as the input stage's generator does, with the same single-finger rows, tracks, columns and pins. The cell is nine rings stacked bottom up in one column, 38.76 um x 141.95 um as the generator reports it (`make` at commit 86f4e16), which signoff measures as 5,527 um2 (the same `signoff run`). Sign-off extracts it with R and C, as it does the stage.

| ring | contents | ring type and net |
| --- | --- | --- |
| switch reference | XRS1 and XRS2, 23 rhigh units of 23.09 um x 0.5 um in one row, two dummies at each end | p+ to VSS |
| beta multiplier resistor | XRB, 4 rppd units of 15.65 um x 1 um in series, two dummies at each end | p+ to VSS |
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

A resistor is cut into series units of one length per row, because a head beside a longer neighbour's SalBlock breaks Sal.d. The generator picks the unit count that brings each resistor closest to its netlist length with units no longer than 20 um (rppd) or 25 um (rhigh). XRB is drawn at exactly its 62.6 um. XRS1 and XRS2 come out 0.057 % long and 0.087 % short (13 and 10 units, as `make` at commit 86f4e16 prints them), which by the resistor ratio moves VSW by about 1 mV at 3.3 V and stays well inside LVS's 1 %, since LVS merges the series units before it compares sizes. The dummies have both heads on VSS, so LVS drops them.

The generator refuses a netlist that holds any device but sg13_hv_nmos, sg13_hv_pmos, rppd and rhigh, that lacks a mirror half, XRB, XRS1 or XRS2, whose mirror halves differ in finger size or do not share gate and bulk, or whose resistors are bent, multiplied, off the 10 nm grid or not on the substrate (VSS). A refused netlist leaves the earlier GDS in place.

Each unit of rppd adds the resistance of its two heads, so the drawn XRB is above the schematic's single resistor, and the extracted cell runs 2.3 % below the schematic's current (`pytest -s tests/test_bias_layout.py -k current` at commit 86f4e16, on the cells from `signoff extract` with R and C). At commit 06f866b, with XRB drawn as five units of 12.78 um, the same test read 2.8 % below the schematic.

| XMB1 current at tt, 27 C, VDD 3.3 V | value |
| --- | --- |
| sizing record (bias_unit_ua) | 4.997 uA |
| schematic, cells/canrx_bias.spice | 5.040 uA |
| extracted with R and C, from `make extract` | 4.925 uA (-2.28 % on the schematic, -1.43 % on the record) |

tests/test_bias_layout.py reads the drawn GDS back. It names every gate after the netlist transistor with its gate and diffusion nets, which it finds through the drawn metal from the labels, and holds the start-up devices out of the mirrors' rings and each mirror's drawn ratio to the netlist's. The mirrors themselves are read by `bierail check centroids`, which takes XMB1:XMB2 and XMB3:XMB4 from MATCHED_GROUPS in bierail/sizing/bias.py and holds them as it holds the stage's pairs. XMB1 and XMB2 have 2 and 8 units, and their centroids must still coincide. Both mirrors read 0.000 um in x and in y in `make centroids` at commit 86f4e16 (XMB1 and XMB2 in one row with dummies on VSS, XMB3 and XMB4 in two rows with dummies on VDD). The test runs the check on the drawn cell and on copies that tests/cases/centroid_layouts.py edits (XMB1's units moved by 0.09 um and 0.11 um in x and y, XMB1 deleted, an end dummy deleted). It also compares the extracted XMB1 current with the schematic's and fails beyond 3 %. Run it with

    make extract
    build/venv/bin/python -m pytest -s tests/test_bias_layout.py

## Transconductance bench

benches/gm.sp holds the gm_flatness row. It feeds canrx_divider, canrx_bias and canrx_input_stage from the corner's supply and holds OUTH and OUTL at half the supply. It sweeps the bus common mode from 7 V down to -2 V in 0.1 V steps, so that every point starts from its neighbour's solution and only the 7 V point is solved from nothing. At each step a high-gain source sets the bus differential that holds INH 0.5 mV below and then 0.5 mV above INL, so each point is taken at its own balance, which is the receiver's threshold. The n-well islands move that balance with the common mode by 47 mV (sf_cold) to 79 mV (fs_hot) at the bus in the sign-off run of commit 86f4e16, so a fixed bus differential would leave some points several mV off balance at the taps. gm is the change in the differential output current (OUTL minus OUTH, so that gm comes out positive) over the change in the differential tap voltage. A point off the specification's 11, or one whose taps do not straddle the balance, leaves spread_pct out, so the row fails. The deck reads no device size.

An operating point or AC analysis at each point would solve it from nothing, and at sf_cold and -2 V that ends in ngspice's transient fallback. The deck shunts every node to ground by 1 Tohm (`.option rshunt`), because without it Newton fails at some steps of the sweep on the extracted netlists and ngspice re-solves them from nothing, falling back at ff_cold and sf_cold.

| printed | meaning |
| --- | --- |
| `bus common mode V V, differential D mV: gm G uS` | one line a point, for information; no row reads it |
| spread_pct | highest gm minus lowest over their mean, in % |

Sign-off runs the row on the extracted netlists of all three cells. You can run the bench alone, on the schematics as well, or its test against the pairs' own gm:

    taskset -c 0,1 signoff sim signoff/canrx.toml gm --corner tt
    taskset -c 0,1 signoff sim signoff/canrx.toml gm --schematic --corner tt
    build/venv/bin/python -m pytest -s tests/test_gm_bench.py

The row holds its 20 % at every corner, closest at fs_hot. The extracted column comes from the `signoff run` of `.ci/run` on a clone of commit 86f4e16, the schematic column from `signoff sim signoff/canrx.toml gm --schematic` at the same commit, and the prediction from its sizing record.

| corner | extracted | schematic | sizing prediction |
| --- | --- | --- | --- |
| tt | 13.20 % | 13.31 % | 14.09 % |
| ss_hot | 14.37 % | 14.42 % | 15.06 % |
| ff_cold | 12.31 % | 12.59 % | 11.49 % |
| sf_cold | 15.96 % | 16.27 % | 16.99 % |
| fs_hot | 18.44 % | 18.46 % | 17.93 % |

| bus common mode (V) | -2 | -1.1 | -0.2 | 0.7 | 1.6 | 2.5 | 3.4 | 4.3 | 5.2 | 6.1 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gm at tt, extracted (uS) | 98.85 | 98.83 | 98.82 | 98.95 | 100.76 | 111.68 | 112.55 | 106.19 | 105.73 | 106.04 | 106.32 |

An earlier sizing gave the figures below. They come from `signoff sim signoff/canrx.toml gm`, with and without `--schematic`, at commit 89e266c, on the three cells extracted with R and C. The earlier column is the AC form that this bench replaced (an operating point and a 1 kHz AC analysis at each point), run on the same netlists at commit c3cd267. The two agree within 0.004 points of spread and 0.005 % at every point.

| corner | extracted | schematic | sizing prediction | earlier AC form, extracted |
| --- | --- | --- | --- | --- |
| tt | 13.23 % | 13.34 % | 13.93 % | 13.23 % |
| ss_hot | 14.42 % | 14.46 % | 15.36 % | 14.42 % |
| ff_cold | 12.33 % | 12.59 % | 11.58 % | 12.33 % |
| sf_cold | 15.49 % | 15.88 % | 17.06 % | 15.49 % |
| fs_hot | 18.38 % | 18.40 % | 18.01 % | 18.38 % |

| bus common mode (V) | -2 | -1.1 | -0.2 | 0.7 | 1.6 | 2.5 | 3.4 | 4.3 | 5.2 | 6.1 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gm at tt, extracted at commit 89e266c (uS) | 95.99 | 95.97 | 95.96 | 96.08 | 97.79 | 108.31 | 109.34 | 103.40 | 103.01 | 103.32 | 103.60 |

tests/test_gm_bench.py holds the bench against the pairs' own gm and against the AC form at fs_hot.

## Checking the input stage against ngspice

`bierail verify` holds every figure that the sizing record predicts for the input stage against ngspice runs of the schematic netlists canrx_bias and canrx_input_stage. `make verify` runs it on the built record and build/cells, and `make test` runs it after the unit tests, so a failure fails CI. Run it yourself as

    build/venv/bin/python -m bierail.cli verify --record build/design/canrx.sizing.json --cells build/cells

Each corner gets one deck: the bias cell and the input stage with VDD at the corner's supply, OUTH and OUTL held at VDD/2, and the tap common mode swept from the highest of the record's 11 tap points down through the others in steps of about 10 mV, so that each point starts from the solution before it. gm, ids and VGS of XMP1 and XMN1, the current of the switch XMSW, the bias current from XMB1, the start-up stack's current from XMS1A, VSW and the VDD current are read from that sweep at the tap points. At each tap point an AC run then solves its operating point afresh. That operating point must draw the same VDD current as the sweep within 0.01 % and give the same VSW within 10 uV, or the run fails naming the corner and tap. Every deck shunts each node to ground through 1 Tohm and uses KLU. The offset runs on 120 copies of both cells with the kit's mismatch libraries at tt, ten copies a deck over twelve fixed seeds. The corner decks and the offset decks run two at a time, one ngspice thread each, and the runs take 18 s on two cores (`make verify` at commit 86f4e16). The decks and their logs stay in build/verify.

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

Each bound is at least twice the farthest that the healthy design reads, so a figure at twice or half its prediction fails by far. The extracted tap capacitance includes the wiring, which the record leaves out. XMB1, XMS1A, the pair currents and the switching tap are not read on extracted netlists. For XMB1 tests/test_bias_layout.py reads the extracted cell 1.4 % under the record at tt (commit 86f4e16, above).

| figure, farthest from the record | schematic, `make verify` | extracted, `make verify-extracted` | bound |
| --- | --- | --- | --- |
| each pair's current | x1.052 (NMOS pair, ff_cold, 7 V) | not read | 15 % |
| bias current (XMB1) | x1.027 (ff_cold) | not read | 12 % |
| start-up stack current (XMS1A) | x0.999 (ss_hot) | not read | 15 % |
| switch reference VSW | +0.6 mV (ff_cold) | -1.3 mV (tt) | 5 mV |
| core current from VDD | x1.033 (ff_cold) | x0.988 (ss_hot) | 10 % |
| tap where XMSW takes half the PMOS tail | +0.8 mV (tt) | not read | 10 mV |
| tap capacitance | x1.037 (sf_cold) | x1.085 (ss_hot) | 15 % |
| summed gm at the outputs | x1.026 (ff_cold, 7 V) | x0.965 (sf_cold, 3.4 V) | 10 % |
| offset sigma | x0.955 (2.5 V) | x1.088 (-0.2 V) | 20 % |
| offset mean | +0.4 mV (5.2 V) | +0.3 mV (-0.2 V) | 0.77 mV to 1.02 mV |

The schematic column comes from `make verify` at commit 86f4e16, and the extracted column from the `make verify-extracted` step of `.ci/run` on a clone of the same commit. The same runs at commit d8b72ec read as follows.

| figure, farthest from the record, commit d8b72ec | schematic, `make verify` | extracted, `make verify-extracted` | bound |
| --- | --- | --- | --- |
| each pair's current | x0.938 (NMOS pair, sf_cold, 1.6 V) | not read | 15 % |
| bias current (XMB1) | x0.966 (ss_hot) | not read | 12 % |
| start-up stack current (XMS1A) | x1.067 (sf_cold) | not read | 15 % |
| switch reference VSW | +0.6 mV (ff_cold) | -1.3 mV (tt) | 5 mV |
| core current from VDD | x0.971 (ss_hot) | x0.950 (ss_hot) | 10 % |
| tap where XMSW takes half the PMOS tail | +0.7 mV (tt) | not read | 10 mV |
| tap capacitance | x1.030 (ff_cold) | x1.068 (fs_hot) | 15 % |
| offset mean | +0.40 mV (5.2 V) | +0.37 mV (5.2 V) | 0.77 mV to 1.02 mV |

With XMSW drawn at half or twice its width, the switching tap at tt moves by +37.2 mV and -31.8 mV and the pair currents in the handover fail as well (`pytest -s tests/test_verify.py -k resized` at commit 5eb5f92).

The VGS bound comes from the gm/ID tables. Halving a pair's width at its predicted current moves its VGS by 16.8 mV at the least (the NMOS pair at sf_cold, 1.6 V, near the handover, as `make verify` at commit 86f4e16 prints it). The bound of 8 mV sits below half that shift, so a pair drawn at half its width cannot pass. Each run reads the shifts again at the record's currents and fails if the bound is no longer below half.

A missing or garbled record section, a missing netlist, an ngspice failure, a printed figure that is missing, or a tap admittance that is not capacitive fails the command. A figure that is not a number fails its row.

`--pairs` runs only the corner decks and compares each pair's current, gm and VGS. The halved_nmos_pair fault runs it. It takes 4 s on two cores at commit 86f4e16.

With `--extracted` the same decks run on the netlists in build/extracted. Magic names the extracted devices by number, so only the figures read at the ports are compared: the summed gm at the outputs, VSW, the core current, the tap capacitance and the offset sigma and mean. The offset decks solve the same 120 copies at two differential levels. On three copies of seed 31 and the schematics, the two levels agree with a sweep every 2 mV from -16 mV to 16 mV within 1.24 uV (`pytest -s tests/test_verify.py -k cheap_offsets` at commit 86f4e16). An extracted offset deck took 30 s to 49 s, and the whole extracted run about 5.5 minutes on two cores, at commit e93ceb1. In the `.ci/run` of commit 86f4e16 the whole extracted run took 216 s. `make test` runs it after the schematic run.

    make extract
    build/venv/bin/python -m bierail.cli verify --extracted --record build/design/canrx.sizing.json

| supply current at commit 86f4e16 | tt | ss_hot | ff_cold | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| record, start-up stack included | 69.70 uA | 73.85 uA | 70.79 uA | 59.14 uA | 85.24 uA |
| schematic, `bierail verify` | 70.60 uA | 74.23 uA | 73.11 uA | 59.73 uA | 87.28 uA |
| extracted, `bierail verify --extracted` | 69.17 uA | 72.95 uA | 71.40 uA | 58.43 uA | 85.65 uA |
| start-up stack, record | 2.83 uA | 1.66 uA | 4.60 uA | 2.99 uA | 2.59 uA |
| start-up stack, schematic (XMS1A) | 2.83 uA | 1.66 uA | 4.60 uA | 2.99 uA | 2.59 uA |

The rows come from the same two runs as the table above. The record stays within 3.3 % of the schematic at every corner, and its start-up stack within 0.1 % of XMS1A. XMB1 draws 0.4 % to 2.7 % more than the record's bias unit. The branches counted at the unit current carry more in ngspice, because their mirror devices sit at other drain voltages. The extracted stage and bias draw 1.7 % to 2.3 % less than the schematic, which is not located yet.

The record was further off before the tables had VDS points at 0.3 V and 0.4 V (commit 6066174):

| supply current at commit e93ceb1 | tt | ss_hot | ff_cold | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| record, start-up stack included | 69.60 uA | 74.34 uA | 70.31 uA | 59.01 uA | 85.73 uA |
| schematic, `bierail verify` | 68.68 uA | 72.17 uA | 71.15 uA | 58.08 uA | 84.90 uA |
| extracted, `bierail verify --extracted` | 66.95 uA | 70.63 uA | 69.07 uA | 56.49 uA | 82.94 uA |
| start-up stack, record | 2.69 uA | 1.56 uA | 4.45 uA | 2.80 uA | 2.50 uA |
| start-up stack, schematic (XMS1A) | 2.83 uA | 1.66 uA | 4.60 uA | 2.99 uA | 2.59 uA |

At commit e93ceb1 the record stayed within 3 % of the schematic at every corner. The tables read the bias unit 0.2 % low to 3.5 % high against XMB1, and the start-up stack's upper three devices sat in triode at 0.30 V to 0.41 V, between the VDS points of 0.2 V and 0.5 V that the tables had then, so the stack was predicted 3 % to 7 % low. The extracted stage drew about 2.5 % less than the schematic. At sf_cold an earlier deck of `bierail verify` read 66.3 uA, because its operating point at the lowest tap had come from ngspice's transient fallback. Reached by continuation the same point draws 58.08 uA.
