# Benches, checks and planted faults

Sign-off runs three benches of the project on the extracted cells at every corner of the specification. rin holds the divider alone, stress holds the divider with the bias and the input stage on its taps, and crossing holds the whole receiver. The gm bench of the input stage is described in doc/input_stage.md.

| bench | what it does | prints |
| --- | --- | --- |
| rin (benches/rin.sp) | steps each pin by 0.1 V around 2.5 V with the other held | rin_h_kohm, rin_l_kohm, match_pct |
| crossing (benches/crossing.sp) | the DC hysteresis curve at one common mode, then slow crossings of both of its thresholds at 10, 3 and 1 mV/us | dom_edges and rec_edges, RXD's edges in each crossing, and steer_over_mv |
| stress (`build/venv/bin/python -m bierail.checks.stress canrx_divider --layout build/gds/canrx_divider.gds`) | every point of a grid of CANH and CANL from -3 V to 16 V in 0.5 V steps in each of four supply states (below), then a step on each pin from 16 V to -3 V and back, 1 us each way with 5 us holds, the other pin at 2.5 V and both supplies at the corner's VDD | max_v (every terminal pair of every device over the four grids and the steps), STATE_max_v for each supply state, ends_max_v and res_body_max_v (grids only), step_max_v, junctions_left_out, junction_fwd_max_v, junction_fwd_current_ua, junction_rev_max_v, junction_rev_ratio, diode_fwd_max_v, and the junction check's verdict |

## Stress bench

The stress bench runs on the divider with the bias and the input stage hung on it, as the receiver joins them: INH and INL drive the input stage's pairs, VDD feeds the bias and the stage, VREFP feeds the divider, and the bias's VBN, VBP, VCN, VCP and VSW go to the stage. The bench names all three cells, so signoff puts their extracted netlists into $SIGNOFF_NETLIST. The bench attaches the two cells whenever the netlist or a file it includes holds both of them. If it holds one without the other, or either one with ports other than these, the bench fails. If it holds neither, the divider is stressed alone. The bench names canrx_latch and canrx_output too, so they load OUTH and OUTL as the receiver joins them and their devices are stressed with the rest (their schematics until they are drawn). Their chain's inner nodes pass the rails as RXD switches during a pin step, so device_stress is not met (canrx:spec:device_stress and bierail:miss:stress_with_latch on signoff/pending). A netlist that holds the stage without the latch and output, as some test cases do, gets 100 kohm from each output to VDD / 2 in their place, which lets the outputs swing at least as far as the latch's 26 kohm loads will.

| supply state | VDD | VREFP | what it stands for |
| --- | --- | --- | --- |
| powered | the corner's VDD | the corner's VDD | normal operation |
| unpowered | 0 V | 0 V | bus live, receiver off |
| split_vdd | 3.6 V | 0 V | a later reference on VREFP not yet up at power-up |
| split_vrefp | 0 V | 3.6 V | VDD gone while VREFP stays up |

The split states hold the live supply at 3.6 V, the highest VDD of the specification's corners, at every corner. Each state has its own line, STATE_max_v and the worst pair with its pin voltages, so you can see which state sets max_v. A cell without a VDD port sees only VREFP's level, so for the divider alone split_vdd matches unpowered and split_vrefp puts 3.6 V on VREFP.

The figures below are those of the `signoff run` in `.ci/run` on a clone of commit 86f4e16, at every corner. `signoff sim signoff/canrx.toml stress --corner tt` and `--corner ss_hot` at the same commit, run on a fresh `signoff extract` of the three cells, print the same figures at those two corners (3.6 minutes and 3.4 minutes on one core).

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| max_v | 3.5998 | 3.5998 | 3.5998 | 3.5998 | 3.5998 |
| ends_max_v | 3.5997 | 3.5997 | 3.5997 | 3.5997 | 3.5997 |
| res_body_max_v | 3.5998 | 3.5998 | 3.5998 | 3.5998 | 3.5998 |
| powered_max_v | 3.2998 | 3.0021 | 3.5998 | 3.0022 | 3.5998 |
| unpowered_max_v | 3.0013 | 3.0012 | 3.0014 | 3.0012 | 3.0015 |
| split_vdd_max_v | 3.5998 | 3.5998 | 3.5998 | 3.5998 | 3.5998 |
| split_vrefp_max_v | 3.5983 | 3.5985 | 3.5981 | 3.5983 | 3.5984 |
| step_max_v | 3.2998 | 3.0008 | 3.5998 | 3.0009 | 3.5998 |
| junction_fwd_max_v | 0.0839 | 0.0883 | 0.2121 | 0.1888 | 0.0894 |
| junction_fwd_current_ua | 0.01377 | not measured | 0.09271 | 0.1127 | not measured |
| junction_rev_max_v | 14.0605 | 14.1409 | 13.9107 | 14.1329 | 13.9430 |
| junction_rev_ratio | 0.4460 | 0.4092 | 0.4798 | 0.4875 | 0.4035 |
| diode_fwd_max_v | 2.0203 | 1.9410 | 2.1744 | 1.9378 | 2.1503 |

These figures come from the bench as it stood at 86f4e16, with the 100 kohm stand-ins in place of the latch and the output, so they leave those two cells out. On the divider, the bias and the input stage device_stress reads 3.5998 V at every corner, and split_vdd_max_v reads 3.5998 V as well. The worst pair is the same bias device at every corner (Xbias.X10, from VDD to VSS), which carries the supply itself. It is set in the split_vdd grid at tt, ss_hot and sf_cold, and during a powered pin step at ff_cold and fs_hot, whose VDD is 3.6 V too. The divider's own worst pair is an R_A unit, from its VREFP end to its body on VSS, in the split_vrefp grid (3.5981 V to 3.5985 V). The worst reverse-biased junction is island isl_l7 with CANL at 16 V, at 40 % to 49 % of its breakdown. The junction check passes at every corner. At ss_hot and fs_hot the 14 island junctions are left out, as described below, so junction_fwd_current_ua is not measured there.

### One sweep a state

Each state's grid is one DC sweep of an index. Two piecewise-linear tables of that index drive CANH and CANL along the diagonals of equal bus differential, up one diagonal and down the next, from CANH - CANL = -19 V to 19 V. Along a diagonal both pins step by 0.5 V together, and one pin steps by 0.5 V to reach the next diagonal, so ngspice reaches each point from its neighbour, and at every whole index the pins sit exactly on grid values. Because the differential never falls along the sweep, the comparator switches once in each state's grid, where the differential passes its threshold between 0.5 V and 1 V. Each switch is a jump that Newton cannot follow, and the earlier order, row by row, crossed the threshold in every row: a trial of that order at tt with the latch and output attached fell back to ngspice's transient operating point at 7 points before it was stopped, partway through its first grid. The bench reads the pin voltages of every point back from the raw file and fails, naming the state and the point, when a state's sweep misses a grid point, visits one twice or leaves the grid. Only the first point of each grid and the operating point of each pin step are solved from nothing (three or four gmin-stepping runs a corner, each completed). The earlier nested sweep (`dc VH -3 16 0.5 VL -3 16 0.5`) sent CANH from 16 V back to -3 V at the head of every row, where ngspice needed gmin stepping 66 to 134 times a corner.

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

### Extraction with R and C

Every drawn cell is extracted with R and C. The stage and bias were extracted with capacitance alone until the stress grid ran as one sweep a state, and R and C moved their figures very little:

| figure | capacitance alone | R and C |
| --- | --- | --- |
| device_stress, worst corner | 3.600 V (bench of 14678b9) | 3.5998 V (bench of d95bf19) |
| gm spread, tt / fs_hot | 13.24 % / 18.39 % (270d2bb) | 13.23 % / 18.38 % (c3cd267, the AC form of the gm bench) |
| offset sigma at the tap, extracted against the record | x1.013 to x1.069 (cd69b88) | x1.005 to x1.064 (e93ceb1) |
| XMB1 current at tt against the schematic | -2.41 % | -2.81 % (06f866b) |

### Devices and junctions

The stress bench refuses a device line that it cannot classify. Wiring capacitors of the extracted netlist have no device terminals and are counted but not stressed. A drawn diode (dpantenna, dantenna) counts as one terminal pair and an isolbox as three.

Extraction leaves out the junction of each n-well island to the substrate. With `--layout` the bench reads the cell's GDS, takes every NWell (31/0) region without nBuLay under it as an island, names it by the one metal text inside it, and adds the kit's ddnwpsub with the island's area, perimeter and its enclosure by PWell block (46/21) as xd. A 0 V source in series measures each junction's current. The bench refuses a GDS with nBuLay, because tubs are not read yet. It also refuses an island without a label, with two labels, or with a label that names no net or a net that another island already names.

The kit's ddnwpsub stops converging in ngspice above a temperature that depends on xd. At xd = 1 um that is 68 C (`build/venv/bin/python -m bierail.checks.junctions scan --xd 1.0` at commit 86f4e16 reaches -60 C to 68 C), so at the 125 C corners the bench leaves every junction out, puts in its place two diodes of its own that carry the model's area and side capacitance held at 27 C with no DC current, says so, and prints junctions_left_out. It still judges the island voltages, but the junction currents there are not measured (bierail:miss:island_junction_hot on signoff/pending).

| junction check limit | value |
| --- | --- |
| forward voltage of an island or tub junction | at most 0.3 V |
| reverse voltage over the edge breakdown at the corner's temperature | at most 80 % |

The bench prints `junction check: PASS` or `junction check: FAIL` with each broken limit, and exits 1 on a failure. A netlist whose resistor bodies or diode wells lie on a net without a junction fails the check, and so does the divider's schematic run without `--layout`.

## Input resistance bench

benches/rin.sp holds the rows rin_match, at every corner, and rin_match_mc, over 50 mismatch samples at tt. The `signoff run` above reads rin_match at most 0.055 % (fs_hot) and rin_match_mc at most 0.266 % (tt, sample 41), both against 3 %. At commit 3ec6155, with the divider alone under the stress bench, `signoff run` read device_stress at most 3.597 V (VREFP on an A unit's body at ff_cold and fs_hot), rin_match 0.056 % and rin_match_mc 0.331 %.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot |
| --- | --- | --- | --- | --- | --- |
| rin_h_kohm, rin_l_kohm | 117.78, 117.81 | 129.84, 129.89 | 105.06, 105.09 | 119.29, 119.31 | 115.94, 116.01 |
| match_pct | 0.0314 | 0.0345 | 0.0291 | 0.0161 | 0.0555 |

## Guard rings

`bierail check guard-rings GDS` checks that every group that a cell's sizing module lists lies inside a closed ring of Activ with the right implant, contacted to Metal1 with no gap over 5 um, and tied to the right net (p+ to VSS, n+ to VDD). A ring is tied to its net only through drawn metal (Metal1, the vias and the upper metals) that reaches one of the cell's ports for that net. A port is a pin shape such as Metal2.pin (10/2) with the net's text on the matching text layer (10/25), as LVS sees it, so a text on plain metal with no pin shape under it ties nothing. A ring also fails when the opposite implant is drawn over it (nSD over a p+ ring, pSD over an n+ ring), because the kit's LVS finds no tap there. `make test` runs the check on every built layout. For canrx_divider the group is every rppd body, inside a p+ ring to VSS. A group may also name a sub-cell, and then it is that sub-cell's shapes only, and a ring that also holds the same layers from outside the sub-cell is not the group's own. For canrx_input_stage the groups are the NMOS pair, in a p+ ring to VSS, and the PMOS pair with the switch, in an n+ ring to sp. A group whose net is no port (port false, as for sp) is tied when the ring's metal carries a bare text of that net and reaches no port.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project. The fault passes when the named check fails on that copy, and all five passed in the `signoff run` above.

| planted fault | patch | caught by |
| --- | --- | --- |
| open_divider_resistor | the layout generator leaves R_T segment XRT_H4 unconnected | lvs |
| missing_guard_ring | the layout generator drops the divider's guard ring | the guard-ring check |
| tables_without_temperature | the table deck stops stepping the temperature | `bierail tables`, which refuses the run |
| halved_nmos_pair | the input stage sizing halves the NMOS pair's width after it has written its predictions | `bierail verify`, on the NMOS pair's VGS |
| missing_nmos_pair_ring | the input stage's layout generator leaves out the NMOS pair's ring | the guard-ring check |

doc/design_review.rst keeps the design review's findings and the test or pending row that covers each.

## Receiver thresholds and hysteresis

benches/threshold.sp holds vth_dominant, vth_recessive, hysteresis, hysteresis_typical and the three _mc rows. It joins canrx_divider, canrx_bias, canrx_input_stage, canrx_latch and canrx_output as the receiver does, feeds VDD and VREFP from the corner's supply, and splits the bus differential about the row's common mode (vcm).

A sweep of the differential itself would have to jump to the other branch where each branch ends, and ngspice's restart from zero there failed gmin stepping, source stepping and its transient operating point at tt and -2 V. The deck therefore sweeps a path voltage and sets the differential to that path less 3 V times the state (DOM - DOMB + VDD) / 2 VDD. On the recessive branch the state is 0 and on the dominant one 1, so the differential follows the path. Between the branch ends the path carries the state across while the differential goes back by the hysteresis. Every path voltage then has exactly one solution, as long as the state moves by more than 1/3 per volt of differential between the branch ends, and the sweep continues from point to point along the whole curve. DOM alone will not do, because the steering drivers move DOM and then DOMB, and where DOMB moves with DOM still a path on DOM alone holds several solutions (at ff_cold and 7 V it failed to converge there). The path takes 1 mV steps where a branch may end (differential 450 mV to 950 mV) and 20 mV steps between. The dominant threshold is the highest differential before the curve turns back, and the recessive threshold the lowest after it.

| check on the curve | must hold |
| --- | --- |
| RXD on the recessive branch up to its end | above VDD / 2 |
| RXD on the dominant branch | below VDD / 2 |
| RXD past each threshold, where a sweep of the differential lands after the jump | within 10 % of its rail |
| largest move of the state between neighbouring points | under 0.1 (a 20 mV step of the path moves it about 0.007) |

A DC branch can end where no transient reaches, so one transient then starts from the recessive state at 400 mV and holds the differential for 0.5 us at each of four levels. 10 mV short of the dominant threshold RXD must stay high, and 10 mV past it RXD must fall within the hold and stay low through the next hold, 10 mV over the recessive threshold. 10 mV under the recessive threshold RXD must rise within the hold and stay high to the end. The transient takes steps of at most 2 ns, Gear integration and 0.1 fF from every node to ground (`.option cshunt`), because with larger steps, trapezoidal integration or no cshunt some transients ended with a time step too small at the divider's island diodes as RXD switched.

| printed | meaning |
| --- | --- |
| dom_mv, rec_mv | the DC branch ends |
| curve_ok | 1 where the curve passed every check above |
| dom_short_ok, dom_past_ok, rec_past_ok | 1 for each bracket that held |
| dom_fall_ns, rec_rise_ns | RXD's edge after the ramp crossed the branch end, about 1e9 where RXD never crossed |
| vth_dom_mv, vth_rec_mv | the branch ends that their brackets confirm, 0 for one that they do not |
| hyst_mv | vth_dom_mv minus vth_rec_mv, 0 where either is 0 |

A curve without branch ends, such as the one of a latch whose feedback is reversed, prints every figure at 0 and runs no transient. After each run `build/venv/bin/python -m bierail.checks.threshold` reads the run's log. It prints `curve_solves`, the times ngspice solved the curve from zero, and prints every figure again at 0 where ngspice fell back to its transient operating point, where gmin and source stepping both failed, or where the curve was solved from zero more than three times. The first point is always solved from zero. Because every path voltage has one solution, a restart lands where continuation would have, and one is accepted where the curve turns off each branch (sf_cold and 4 V takes two). The deck uses `.option noopiter`, so that every restart shows in the log as gmin stepping.

signoff/canrx.toml does not name the bench (see below), so you run it from a copy that does, with this entry:

    [[bench]]
    name = "threshold"
    deck = "benches/threshold.sp"
    post = "build/venv/bin/python -m bierail.checks.threshold"

You can run it alone on the schematics, or its tests:

    cp signoff/canrx.toml build/threshold.toml    # then add the bench below to build/threshold.toml
    taskset -c 2,3 signoff sim build/threshold.toml threshold --schematic --corner tt
    build/venv/bin/python -m pytest -s tests/test_threshold_bench.py tests/test_threshold_ramp.py tests/test_threshold_log.py

The thresholds and hysteresis of the sized cells on the schematics, dominant / recessive / hysteresis in mV, from `signoff sim build/threshold.toml threshold --schematic` on the cells of the slow-crossing mend:

| corner | -2 V | 0 V | 2.5 V | 5 V | 7 V |
| --- | --- | --- | --- | --- | --- |
| tt | 731.1 / 661.1 / 70.0 | 768.9 / 693.0 / 75.9 | 708.4 / 645.4 / 63.0 | 707.2 / 640.7 / 66.5 | 706.5 / 640.5 / 66.0 |
| ss_hot | 677.4 / 589.4 / 88.0 | 718.4 / 622.5 / 96.0 | 654.8 / 576.8 / 78.0 | 653.1 / 571.7 / 81.4 | 652.4 / 571.3 / 81.1 |
| ff_cold | 788.0 / 730.6 / 57.5 | 826.8 / 764.5 / 62.3 | 764.4 / 710.6 / 53.7 | 763.6 / 706.1 / 57.5 | 763.1 / 706.0 / 57.0 |
| sf_cold | 661.2 / 605.5 / 55.6 | 679.1 / 621.0 / 58.1 | 641.3 / 591.8 / 49.5 | 643.6 / 585.9 / 57.7 | 643.4 / 585.9 / 57.5 |
| fs_hot | 819.6 / 726.7 / 92.9 | 862.9 / 762.7 / 100.2 | 779.7 / 696.2 / 83.5 | 773.3 / 693.0 / 80.3 | 772.6 / 691.9 / 80.7 |

Over all 11 common modes the dominant threshold lies from 641.3 mV to 862.9 mV, the recessive from 571.3 mV to 764.6 mV and the hysteresis from 49.5 mV to 100.2 mV, so vth_dominant, vth_recessive, hysteresis and hysteresis_typical (63.0 mV to 70.0 mV) are met on the schematics, and every bracket holds. `bierail verify --receiver --values` was not run on this run.

Under mismatch (30 samples at tt and -2 V, 2.5 V and 7 V, the same run) all 90 runs hold their brackets and read the dominant threshold from 635.5 mV to 789.9 mV, the recessive from 574.7 mV to 728.0 mV and the hysteresis from 57.6 mV to 75.9 mV.

The bench is not in sign-off yet. On the cells that signoff extracts with R and C, one run at tt and 2.5 V takes 66 s on one core, 32 s for the curve and 34 s for the brackets, where the plan allows 10 s, so its 145 runs would take about 80 minutes of CI's 60 on two cores. Until the run is that fast, the threshold rows stay on signoff/pending with their figures from the schematics, and you run the bench by hand as shown above. The first point of the curve is solved with the trace off, because with the loop from the state back to the differential closed gmin and source stepping both failed there on the extracted cells.

On the schematics signoff makes 145 runs of the deck for these rows: one at each of the 55 corner and common-mode points, which hysteresis_typical shares, and 90 for the three _mc rows together. On three cores they took 4 minutes 34 s. The unit tests compare the DC branch ends with ramps through them, 10 mV/us on the dominant edge and 2.5 mV/us on the recessive one, at tt and 2.5 V, ff_cold and -2 V, sf_cold and 7 V and five mismatch samples at tt, and all agree within 2 mV.

## Slow crossings

benches/crossing.sp holds the project's own rows slow_crossing_dominant and slow_crossing_recessive, which signoff/canrx.toml adds to the specification's. A comparator with hysteresis must give exactly one RXD edge each time the bus differential passes a threshold, however slowly it passes, because a CAN controller counts every edge. The deck joins the five cells as the receiver does, with VREFP on VDD, each bus pin driven through 50 ohm and 15 pF on RXD, at -2 V and 7 V common mode and every corner. It first traces the DC hysteresis curve as benches/threshold.sp does and takes its two branch ends. One transient then crosses each of them six times, at 10, 3 and 1 mV/us in turn: 0.3 us from the other side to 2 mV short of the branch end, the slow ramp to 2 mV past it, and a 0.1 us hold. The transient uses ngspice's default trapezoidal integration with steps of at most 1 ns.

After each run `build/venv/bin/python -m bierail.checks.crossing` reads the crossings' times from the log and RXD from crossing.dat, and counts RXD's crossings of VDD / 2 from the start of each approach to the start of the next. It checks the log for fallbacks and restarts as the threshold bench's check does.

| printed | meaning |
| --- | --- |
| dom_edges, rec_edges | RXD's edges in each crossing of the dominant and of the recessive threshold, three of each, at 10, 3 and 1 mV/us in that order; 0 where RXD starts the crossing in the wrong state, first switches before the slow ramp or never switches, and every one 0 where the log check fails or the curve has no branch ends |
| steer_over_mv | the largest excursion of DOM or DOMB past either rail |

Behavioural sources drive the pins. With a VCVS from the differential in their place, a transient step on the extracted cells took about ten times as long.

On the cells before the slow-crossing mend (tests/cases/latch_without_dummies.spice and output_long_drivers.spice, with the divider, bias and stage extracted) 11 of the 30 dominant crossings read 3 edges, at least one at every corner, and DOM and DOMB went 0.71 V to 0.84 V past the rails. Every recessive crossing read one edge. On the mended cells every one of the 60 crossings reads one edge.

The differential at RXD's first edge less the branch end, dominant / recessive, in mV over -2 V and 7 V:

| corner | 10 mV/us | 3 mV/us | 1 mV/us | steer_over_mv, -2 V / 7 V |
| --- | --- | --- | --- | --- |
| tt | +0.68 to +0.80 / -0.70 to -0.68 | +0.08 to +0.18 / -0.10 to -0.04 | -0.09 to +0.05 / +0.09 to +0.16 | 7.45 / 19.04 |
| ss_hot | +0.95 to +1.04 / -0.89 to -0.89 | +0.25 to +0.29 / -0.19 to -0.15 | +0.04 to +0.13 / +0.04 to +0.07 | 6.09 / 18.51 |
| ff_cold | +0.49 to +0.61 / -0.51 to -0.40 | +0.01 to +0.13 / +0.00 to +0.09 | -0.12 to +0.02 / +0.17 to +0.25 | 8.37 / 19.73 |
| sf_cold | +0.73 to +0.81 / -0.70 to -0.65 | +0.20 to +0.21 / -0.16 to -0.14 | +0.04 to +0.08 / +0.02 to +0.04 | 8.24 / 15.43 |
| fs_hot | +0.67 to +0.87 / -0.55 to -0.44 | +0.02 to +0.31 / +0.13 to +0.24 | -0.15 to +0.14 / +0.31 to +0.41 | 7.25 / 19.71 |

The figures come from `signoff sim signoff/canrx.toml crossing` on the extracted divider, bias and stage, on three cores in 9 minutes 22 s. A run takes about 2.5 minutes on one core, 25 s of it for the curve, because the transient takes about 14,000 steps. The 15 mV to 20 mV of steer_over_mv at 7 V is DOMB, which rises that far above VDD for a few ns as DOM starts to move, before its own driver switches (tt and 7 V, 1 mV/us).
