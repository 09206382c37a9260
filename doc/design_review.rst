Design review of the receiver
=============================

Before design work the receiver plan went through a design review that hunted for failing cases in
ordinary operation, in limits and mode changes, and in the budgets, working concrete cases by hand and with
short ngspice runs on the kit's models. The plan was then fixed. The table keeps each finding, the fix, and
the test or run of this project that covers it. Where that test does not exist yet, the row of
signoff/pending that stands for it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 1 % error in one divider arm moves the bus threshold by 37 mV to 86 mV at 7 V common mode, and rhigh at
       0.5 um to 1 um gave 113 mV to 269 mV of threshold sigma, against a budget of 15 mV.
     - serious
     - rppd only. ``bierail size divider`` computes every arm's lever from the nodal equations and sizes the
       units for at most 12 mV of divider sigma at -2 V and 7 V. The random terms add in quadrature.
     - tests/test_divider_math.py (lever of R_B by hand), tests/test_divider_ngspice.py (Monte Carlo of the
       divider, 120 samples), rows vth_dominant_mc and vth_recessive_mc (pending)
   * - R2
     - A divider sized for matching at 200 kohm settled its tap 41 ns to 70 ns after the bus step at ss_hot,
       against 10 ns in the delay budget.
     - serious
     - Matching is set by area and delay by resistance, so the sizing picks the longest unit whose tap settles
       within the design target (18 ns, 2 ns under the 20 ns budget) at ss_hot with wcs resistors and 0.35 pF
       per tap. The model's capacitance is scaled by 3.0 (extracted_capacitance_scale in design/canrx.toml),
       because the first extracted divider settled in 22.8 ns where the model predicted 18.0 ns, and the scale
       was fitted again on the extracted island layout. The delay budget was redone.
     - tests/test_divider_ngspice.py (predicted tap delay against a transient of the schematic at ss_hot and tt,
       and of the extracted layout at ss_hot), rows delay_dominant and delay_recessive (pending)
   * - R3
     - A folded-cascode summing stage feeds the latch I_fold - I_n/2 + I_p/2, which swings 3:1 across the
       common-mode range and takes the hysteresis from 60 mV to about 23 mV at 7 V and -55 C.
     - serious
     - The latch is its own current-mode stage biased from the constant-gm bias, the folding sources carry at
       least tail plus cascode current, and the sizing record lists latch current and hysteresis at every
       common-mode point.
     - rows hysteresis, hysteresis_mc and the delay rows at -2 V and 7 V (pending with the latch,
       bierail:cell:canrx_latch)
   * - R4
     - Halving the NMOS pair's width cuts its gm by only 18 % to 22 % in moderate inversion, so a flat design
       can stay under a 25 % gm spread and the planted fault goes uncaught.
     - serious
     - ``bierail verify`` compares the table-based gm in the sizing record with an ngspice operating point of
       the built netlist at 10 % tolerance. gm_flatness was tightened to 20 % as a second net.
     - the halved_nmos_pair fault in ``signoff run`` and ``bierail verify`` (tests/test_verify.py)
   * - R5
     - The reversed-latch patch never reached the simulated circuit because the layout generator did not read
       the netlist template, so the patch either left +60 mV of hysteresis or broke LVS.
     - serious
     - Each cell's devices and nets are written once in its template, and the layout generator reads the
       rendered netlist for every size and net. The divider generator does this today.
     - the open_divider_resistor fault (lvs fails), bierail:fault:reversed_latch_feedback (pending)
   * - R6
     - The resistor model's substrate node sees 16 V from the pin-side segment, and a stress figure that leaves
       that pair out reads as a revision of the device_stress row.
     - serious
     - device_stress counts every MOS terminal pair and both ends of every resistor. The stretch row
       resistor_body_stress prints the end-to-substrate figure, which reads 16.0 V. The n-well island
       variant is a later study.
     - tests/test_stress.py (hand-worked string, one MOS, a case just past 3.6 V), rows device_stress and
       resistor_body_stress, the divider body study (doc/divider_body_stress.md)
   * - R7
     - With CANL open and CANH recessive, CANL floats to 0.41 VREFP and the receiver reads dominant once CANH
       passes about 2.06 V.
     - moderate
     - Stated in the README and the datasheet. A bench case records it, and the later sampled under-current
       detector flags it.
     - bierail:bench:open_pins and bierail:view:datasheet (pending)
   * - R8
     - With the bus held dominant RXD is already low at 0 V supply, so a bias that never starts can pass
       power_up, and a 100 us ramp gives a negative figure that fails a lone maximum.
     - moderate
     - ready_us counts from the end of the ramp, never below 0, until RXD and the core current settle, and the
       bench toggles the bus and prints 1000 when RXD fails to follow.
     - row power_up, bierail:bench:startup (pending)
   * - R9
     - About 310 ngspice runs, 200 of them threshold transients, projected to 45 to 55 minutes of CI on two
       cores against 60.
     - moderate
     - The threshold deck ramps fast until 50 mV short of each threshold and must take at most 6 s on the
       extracted netlist. Planted faults run only their short rows. The stress grid runs on KLU, which took
       one corner from 110 s to 8 s of ngspice.
     - CI time, recorded in each closing note
   * - R10
     - The arms draw 75 uA at typical and up to 100 uA with bcs rhigh, and a constant-gm bias in rhigh rises 1.7
       to 2.4 times at fs_hot.
     - minor
     - rppd in the bias as well as the divider, and currents stated at their worst corner. The sizing record
       gives 139.1 uA from VREFP at ff_cold with the bus at -2 V (record at commit 86f4e16).
     - rows core_current and total_current (pending)
   * - R11
     - The resistor body was left out of device_stress. The kit's LVS deck extracts rppd with a body terminal
       on the substrate, an isolated p-well or an n-well, so with a pin at 16 V the pin-side unit has 16.0 V from
       its end to its body, and leaving that pair out eased a binding row.
     - serious
     - The stress bench counts the body pairs in max_v and prints res_body_max_v and ends_max_v apart. The
       divider body study (doc/divider_body_stress.md) put each pin-side T unit on an n-well island, and
       device_stress now reads at most 3.5998 V over the five corners on the extracted cells (CI run at commit 86f4e16).
     - tests/test_stress.py (a body pair just past 3.6 V, the divider's end pairs against the sizing's island
       model), the device_stress row in ``signoff run``
   * - R12
     - The extracted taps were not matched. INH crossed 0.87 ns (tt) and 0.98 ns (ss_hot) after INL because the
       channel tracks were not mirrored, and a -2 V to 7 V common-mode step in 5 ns moved the tap difference by
       336 mV referred to the bus.
     - moderate
     - A net and its mirror image share a track wherever their spans stay apart, and the taps run side by side
       between a ground shield and the ground track. After extraction the skew was 0.095 ns (tt) and 0.106 ns
       (ss_hot) and the common-mode step gave 32.8 mV. With the islands the skew is 0.082 ns and 0.090 ns, and
       the step gives 82.1 mV beyond the settled values at tt (pytest of tests/test_divider_ngspice.py at commit
       fd226a1), because the islands charge through their diodes at slightly different rates on the two sides.
     - tests/test_divider_ngspice.py (skew at tt and ss_hot after extraction, the common-mode step against a
       second simulation in tests/cases/divider_cm_step.sp for each edge and sense, and the sense of both benches
       on a schematic with 20 fF on INH alone)
   * - R13
     - Lookups between grid points blended the curves at equal VGS. For sg13_hv_pmos at fs, 27 C, L 0.836 um,
       VSB 0.971 V, VDS 0.968 V and gm/ID 19.47 the table gave 5.5 nA/um at 0.899 V where ngspice gives
       68 nA/um at 1.069 V, and over 40 scored points id/W was off by a median of 10.6 % and a worst of 92 %.
     - serious
     - Each neighbouring grid point is first taken to the asked gm/ID, density or overdrive, and the figures are
       then blended in log L and log id/W. Across temperature the gm/ID is scaled by the absolute temperature,
       so that each neighbour sits at the asked inversion level.
     - tests/test_tables.py (the failing cases and one axis at a time off the grid, each against a single
       device at the same gm/ID, and one VGS lookup); ``python3 -m bierail.tables.check`` scores a new random
       draw
   * - R14
     - The tables held the model's intrinsic cgg and cgd only. For sg13_hv_nmos at tt, 27 C, L 0.45 um and
       gm/ID 15 the table's fT was 4.58 GHz against 2.38 GHz from the AC gate current, and its Cgd was 20 times
       low.
     - serious
     - The tables save cgsol, cgdol and the gate-bulk overlap and store the totals as cgg and cgd, with the
       intrinsic values kept apart.
     - tests/test_tables.py (Cgg, Cgd and fT against the AC gate current of a single device, one point a device)
   * - R15
     - The tables held one 5 um finger. At equal gm/ID a 1 um NMOS finger drew 104 %, 46 % and 22 % more per um
       at -55 C, 27 C and 125 C, because the model scales its current factor with the finger width.
     - serious
     - The tables have a finger-width axis (1, 2, 5 and 10 um) and every lookup takes the finger width and
       refuses one that is not tabled.
     - tests/test_tables.py (each tabled width against a single device at -55 C and 125 C, an untabled width
       refused)
   * - R16
     - The sizing ignored parts of the specification and bad inputs destroyed output. A threshold window of
       800 mV to 1200 mV still sized at 700 mV, a VDD of 4.0 V sized silently, a string in a row ended in a
       traceback, and a failed layout run deleted the good GDS.
     - moderate
     - ``bierail size`` refuses a supply above the stress limit, a threshold outside a vth row's window at any
       corner and a value of the wrong type, naming the row and corner. Every generated file is written under a
       temporary name, templates are found beside the package, an unknown cell is refused before anything is
       written, and the headers name the files read.
     - tests/test_bad_inputs.py with tests/cases/bad_inputs.toml (each refusal, a case just inside each limit,
       earlier output byte-identical), tests/test_stress.py (an empty PDK_ROOT keeps the earlier grid),
       tests/test_tables.py (a write killed halfway)
   * - R17
     - Set-up needed an interpreter that accepts system-wide installs, so ``make`` stopped at its first step where
       python3 was the distribution's own, and a second clone repointed the first one's bierail.
     - moderate
     - ``make`` builds build/venv for bierail and the tests, and build/klayout-venv from the Python that KLayout
       embeds, whose site-packages reach KLayout through KLAYOUT_PYTHONPATH. Nothing is installed into a system
       interpreter.
     - .ci/run; ``make test`` from a clone whose python3 was Debian's own, run once at commit f734834 and not part
       of CI
   * - R18
     - Some tests proved little: exit-code-only checks of bad netlists, asserts on values that the lookup copies
       from its input, a 2 % tolerance on an identical re-run, and a non-strict expected failure over four cases
       where one was listed.
     - moderate
     - Message checks, tolerances that catch a neighbouring grid index (0.1 %), and one strict listed case.
     - the tests themselves (tests/test_stress.py, tests/test_tables.py)
   * - R19
     - A body variant could read as met while a junction was forward-biased in normal operation. With n-well
       islands tied to their own segment, three islands forward-biased by 0.7 V to 2 V at bus common mode -2 V,
       and the LVS deck extracts no n-well to substrate device, so device_stress alone read about 2 V. Tubs held
       at VDD, tied to the pin or shared each forward-biased a junction or overstressed a p-well.
     - serious
     - The stress bench reads every n-well island from the GDS and adds the kit's ddnwpsub with its drawn area,
       perimeter and PWell:block enclosure. It prints the junction figures apart from max_v, runs a 16 V to -3 V
       pin step in 1 us and back, and fails when a junction is forward-biased past 0.3 V or reverse-biased past
       80 % of its model's breakdown. The study tried four variants. Islands charged by a p+ diode from the
       unit's pin-side end and discharged by an rhigh ladder pass every condition, and the divider uses them.
       Tied islands forward-biased by 3.0 V, and tubs forward-biased their p-wells by 0.58 V to 0.81 V.
     - doc/divider_body_stress.md (the table of variants with commits and commands), tests/test_junctions.py
       (forward 0.29 V and 0.31 V, reverse just inside and past 80 % for both edge models, worst picked in both
       orders, bad layouts), tests/test_divider_islands.py (island voltages, step, input resistance, threshold,
       tap delay, breakdown and capacitance against ngspice), study/divider_body/islands.py and tubs.py,
       bierail:miss:island_junction_hot (pending)

   * - R20
     - VDD up with VREFP at 0 V. With VDD at 3.6 V, VREFP at 0 V and a pin at -3 V the tap sits at -0.34 V, so a
       PMOS gate saw 3.94 V to its n-well at VDD and an NMOS gate 3.69 V to its drain near VDD.
     - serious
     - Each PMOS pair and the switch sit in an n-well on their common source. The stress bench runs both split
       states with the bias and input stage hung on the divider's taps. It found the NMOS pair's drains pulled to
       VDD when the outputs rail (3.90 V at tt), so the pair now sits under protection cascodes whose gate is a
       PMOS VSG under VDD. The sizing predicts 2.2 V to 2.45 V from a gate to its drain in that state, and the
       bench's split_vdd_max_v is now 3.600 V at tt and ss_hot, set by the supply itself.
     - the stress bench's split_vdd_max_v and split_vrefp_max_v (tests/test_stress.py with a case just past and
       just inside 3.6 V), the sizing's rows nmos_gate_to_drain_split and gate_to_unpowered_stage
       (tests/test_input_stage.py, a row just past refused)
   * - R21
     - The threshold bench's fast ramp stopped 50 mV short of the expected threshold, inside the random budget, so
       many Monte Carlo readings would fall in the fast ramp and read late.
     - moderate
     - The threshold bench runs no fast ramp. It traces the whole hysteresis curve by DC continuation, 1 mV a step
       from 450 mV to 950 mV of bus differential, wherever the thresholds of a Monte Carlo sample fall, and confirms
       each branch end by a transient held 10 mV either side of it.
     - benches/threshold.sp, tests/test_threshold_bench.py, rows vth_dominant_mc, vth_recessive_mc and
       hysteresis_mc (30 samples at three common modes)
   * - R22
     - The current budget broke the folding rule. Folding sources carry tail plus cascode current, so the summing
       stage draws at least 2 (I_tail + I_cascode).
     - moderate
     - 10 uA tails and 5 uA cascodes. Every branch is listed in the sizing record at every corner (currents_ua),
       with the worst total.
     - the record's currents_ua, start-up stack included, held against the VDD current of ``bierail verify`` at
       every corner within 10 % on the schematics and the extracted cells (tests/test_verify.py, cases
       core_current_twice and core_current_twice_extracted); core_current on signoff/pending until the supply
       bench exists
   * - R23
     - Flatness, input capacitance and the halved-pair catch pulled against each other. 1:1 steering left 22 % to
       41 % excess gm at -55 C for L = 2 um, weak-inversion sizes gave 0.85 pF per tap, and halving the NMOS width
       cut its gm by only 10 % to 18 %.
     - moderate
     - The sizing tries each pair gm/ID and steering ratio from the tables and keeps the least tap capacitance
       that holds the spread target at every corner (gm/ID 20, 1:1, 17.9 % worst at fs_hot, 385 fF per tap, record at commit 86f4e16). The
       divider is sized again with that capacitance. ``bierail verify`` compares VGS at the bias current, which a
       halved width moves, and the halved_nmos_pair fault checks that it does.
     - gm_flatness on the extracted cells at every corner (the gm bench), ``bierail verify`` and the
       halved_nmos_pair fault

   * - R24
     - ngspice reported success on an operating point that it never reached. Stage and bias at sf_cold with the
       taps at 0.801 V and 0.85 V failed gmin and source stepping, took the transient operating point and read
       66.33 uA from VDD, against 58.06 uA reached by a DC sweep from above. A pending row blamed 5 uA "not
       located" on the circuit.
     - serious
     - ``ngspice.run`` fails every bierail run that fell back to a transient operating point, whose gmin and
       source stepping both failed, or whose analysis was aborted, and names the point. ``bierail verify`` reaches
       every tap point by a DC sweep and holds each AC run's fresh operating point to it. The gm bench and the
       stress bench reach every point by continuation from a first point that converges. The record now counts the
       start-up stack, and the pending row was removed.
     - tests/test_ngspice.py (the sf_cold case in tests/cases fails, naming its point, and the same point reached
       by a sweep agrees with a shunted operating point), tests/test_verify.py (an operating point that disagrees
       with the continuation fails, the sf_cold current against a second simulation), tests/test_gm_bench.py
       (the continuation bench against the AC form)
   * - R25
     - ``bierail verify`` and the centroid check could not fail on what they printed. The tap capacitance times 2
       or 0.5, the core current times 2, VSW 1 V off, both pairs at 0 A and a gm of the wrong sign all passed
       verify. Moving every XMNF1 unit by 1 um, or strapping the INH and INL columns on Metal3, passed the centroid
       check, which read back only the two input pairs.
     - serious
     - verify judges every figure that it prints against a bound named once in bierail/checks/verify.py, keeps the sign
       of every gm, and fails a pair that is on in the record and off in ngspice or the reverse. Each cell's sizing
       module lists every matched group in MATCHED_GROUPS, halves that share a gate told apart by drain and
       source, and ``bierail check centroids`` reads each back from the GDS, failing a gate or diffusion that
       reaches two labels. ``make centroids`` runs on every drawn cell that lists groups.
     - tests/test_verify.py with tests/cases/verify_runs.toml (79 hand-made cases, among them tap_capacitance_twice,
       tap_capacitance_half, core_current_twice, switch_reference_a_volt_high, both_pairs_at_zero_at_tt and
       output_gm_of_the_wrong_sign, each also on the extracted path, and test_swapped_outputs_fail_at_the_ports),
       tests/test_centroids.py, tests/test_input_stage_layout.py (16 edited layouts, the moved XMNF1 and the
       INH-INL strap among them) and tests/test_bias_layout.py (7 edited mirrors)
   * - R26
     - Table lookups failed at the top of the gm/ID curve and in intrinsic gain. For sg13_hv_pmos at ss, 125 C, L
       1.0035 um, VSB 1.348 V, VDS 2.129 V and gm/ID 20.70 the table gave 2.811 nA/um where a single device gives
       3.787 nA/um, because one VSB neighbour peaks at 20.75 and the other at 21.43. gm/gds read low at all 120
       points of a draw, 51 % low at VDS 0.31 V, because the gain rises and falls between the VDS grid points.
     - serious
     - The lookup goes through the current density, blends gm/ID over the densities that every neighbour reaches,
       answers on the falling side of that curve and refuses a gm/ID above its peak, naming the peak. The VDS grid
       holds 11 points from 0.2 V to 3.3 V, and every axis is blended with cubic weights. ``bierail.tables.check``
       scores gm/gds and the peak as well, and draws gm/ID up to the highest neighbouring peak.
     - tests/test_tables.py (the two cases above against a single device, a gm/ID past the blended peak refused,
       round trips near the peak, off-grid lookups with gm/gds), tests/test_tables_check.py (180 drawn points at
       tabled temperatures, the gain median); bierail:miss:table_at_gm_id_peak and bierail:miss:table_gain_low_vds
       (pending) for the three drawn points past their targets
   * - R27
     - CI took 48.5 minutes on two cores with three cells drawn. The stress grid restarted every row from a far
       point (689 s a corner on one core), pytest used one core, and four pieces of work ran twice.
     - serious
     - One back-and-forth sweep a supply state, which visits every grid point once (219 s to 272 s a corner on one
       core, every figure within 0.02 mV). pytest runs on two workers. The tests and ``bierail verify --extracted``
       read the netlists of sign-off's own extraction. The tap benches cap their time step at 0.2 ns. The table
       refusal and the record command keep their own checks on fast paths, and
       the halved_nmos_pair fault runs the pair rows of ``bierail verify`` alone.
     - CI's own time on two cores, printed by step in the README's section on CI time; tests/test_stress.py (a
       missing or repeated grid point fails)
   * - R28
     - The threshold bench's DC sweeps had to restart where each branch of the hysteresis ends. In a trial at
       ff_cold and -2 V the restart failed gmin stepping, source stepping and the transient operating point, and at
       sf_cold every crossing ended in a transient operating point.
     - serious
     - The bench sweeps a path voltage and sets the bus differential to the path less 3 V times DOM over VDD, so
       that every path voltage has one solution and one sweep continues along the whole curve, the unstable middle
       included. A log check (bierail/checks/threshold.py) fails the run on a fallback, on failed gmin and source
       stepping, and on more than three solves from zero, and prints every figure at 0 then. The deck checks that
       RXD sits at its rail on each branch and that DOM never jumps between neighbouring points.
     - tests/test_threshold_bench.py (the hard points ff_cold -2 V, sf_cold 2.5 V and 7 V, tt -2 V, ff_cold 7 V),
       tests/test_threshold_log.py with tests/cases/threshold_logs.toml
   * - R29
     - Diode loads on the summing outputs would bring back R3. The stage's net output current runs from +I_tail/2 a
       side at -2 V to -I_tail/2 at 7 V (+5.1 uA to -4.7 uA at tt), so a diode load needs at least I_tail/2 of
       bias and its gm, the gain and the hysteresis swing about 3:1, 6.5:1 with the corners.
     - serious
     - canrx_latch loads OUTH and OUTL with rppd resistors of 26 kohm to a diode fed with three bias units, which
       sinks and sources the common-mode current. The hysteresis is made in current, so it does not depend on the
       load. The sizing records each output's current, the reference and the outputs' level and swing at every
       common-mode point of every corner, and refuses a design whose stage cascodes, decision tail or hysteresis
       source lack 0.1 V of headroom where the decision is made.
     - the record's latch predictions (output_current_ua, reference_v, output_level_v, output_swing_v,
       headroom), tests/test_latch.py (a headroom short refused), the hysteresis row at 11 common modes and 5
       corners
   * - R30
     - The gain that the Allstot form's hysteresis needs costs the delay. 7.2 mV of hysteresis at the tap needs gm R
       near 10, the outputs then swing 1.2 V, and a trial took 50 ns from the taps to RXD at ss_hot and -2 V.
     - serious
     - The current form needs no gain for its hysteresis (2 I_h / gm at the tap), so the loads are 26 kohm (gm R
       about 2.6) and the outputs swing 0.22 V to 0.33 V. The record gives each edge's delay from the taps to RXD
       by part (summing outputs, decision stage, mirror, chain) at every delay point and corner, and the sizing
       refuses a design whose delay, taps included, leaves no margin to 80 ns.
     - the record's output predictions (delay_ns), tests/test_latch.py (a delay just past 80 ns refused), rows
       delay_dominant and delay_recessive (pending until the delay bench)
   * - R31
     - A DC sweep can settle on a branch that no transient reaches. Under mismatch two seeds of a trial read 87 mV
       and 88 mV of hysteresis by DC against 71.5 mV and 73.1 mV by a slow ramp.
     - serious
     - Each DC branch end is confirmed by one transient from the recessive state, held 0.5 us each 10 mV short of
       and past the dominant end and 10 mV over and under the recessive end. A bracket that fails prints 0 for its
       threshold and the hysteresis, so the row fails on a value. On the sized cells five of the 90 Monte Carlo
       runs fail their brackets this way (tt and -2 V, samples 3, 12, 18 and 19, 2.5 V sample 19): in sample 3 a
       2.5 mV/us ramp turns RXD high at 690.5 mV where the DC curve's lowest point lies at 676.8 mV, because the
       weak steering drivers switch at another level than the chain's second inverter.
     - tests/test_threshold_bench.py (a latch that oscillates fails its bracket), tests/test_threshold_ramp.py
       (DC ends against slow ramps at three points and five seeds), rows vth_dominant_mc, vth_recessive_mc and
       hysteresis_mc (pending with the five samples), bierail:miss:threshold_dc_above_ramp (pending)
   * - R32
     - The reversed feedback need not read negative. Both trial forms read 0 mV by DC, and the current form with its
       polarity swapped oscillates in a ramp, so a bench that voids its run on an oscillation turns the fault into a
       crash, which is no catch.
     - moderate
     - A curve without branch ends prints every figure at 0 and runs no transient, so the reversed latch reads 0 mV
       of hysteresis and fails the 25 mV minimum of hysteresis_typical.
     - the reversed_latch_feedback fault (tests/faults/reversed_latch_feedback.patch, fails = spec:hysteresis_typical),
       tests/test_threshold_bench.py with tests/cases/latch_reversed_feedback.spice
   * - R33
     - The two forms of hysteresis differ in delay. At ss_hot and -2 V, recessive edge, the Allstot trial took
       60.1 ns from the bus crossing to RXD and the current-feedback trial 31.2 ns, for about the same hysteresis
       over corners (42 mV to 91 mV against 43 mV to 95 mV).
     - moderate
     - The sizing computes both forms' hysteresis range from the tables (the Allstot form with beta 2 and 98 kohm
       loads) and records the current form, whose delay needs no gain. The record's forms entry holds both ranges.
     - the record's latch.form and latch.predictions.forms, doc/latch_output.md
   * - R34
     - With R and C on the stage and bias, one offset deck of ``bierail verify --extracted`` took 505 s instead of
       157 s, so the extracted Monte Carlo would have taken about 50 minutes on two cores.
     - moderate
     - Every drawn cell is extracted with R and C. Each Monte Carlo copy is solved at two differential levels near
       balance, reached by one continuation, and its offset is the zero of the line through them. An extracted
       offset deck takes 30 s to 49 s.
     - tests/test_verify.py (the two-level solve against a sweep every 2 mV, within 10 uV), CI's own time with
       R and C on every cell
   * - R35
     - A bench that signoff runs can pass on a point that ngspice reached only through its transient fallback,
       because signoff voids a run on an ngspice error alone.
     - serious
     - The threshold and crossing benches read their own logs in a post script and print their figures at 0 on a
       fallback. The gm and rin benches have no such check yet.
     - tests/test_threshold_log.py, tests/test_crossing.py; bierail:miss:bench_fallback_gm_rin (pending)
   * - R36
     - A fallback in a corner deck of ``bierail verify`` or in the stress bench names no point, only an analysis,
       the same for every state and step.
     - moderate
     - Not mended: neither the decks of bierail/checks/verify.py nor those of bierail/checks/stress.py echo a
       point before their analyses.
     - bierail:miss:point_echo (pending)
   * - R37
     - Fallback tests accepted any failure, a missing ngspice or a syntax error among them.
     - moderate
     - Each test reads its message.
     - tests/test_verify.py (test_sf_cold_without_the_shunts_fails, test_pair_rows_need_device_names)
   * - R38
     - The stress bench's comment says that the operating point before each pin step takes the altered dc values,
       where ngspice starts the transient from the PWL value at time 0.
     - minor
     - Not mended: the comment and the alters are still in bierail/checks/stress.py.
     - bierail:miss:stress_step_comment (pending)
   * - R39
     - Each pytest worker forks a process pool as large as the usable cores, four processes on two cores, and a
       fork in a threaded parent can hang.
     - minor
     - Not mended: bierail/parallel.py sizes the pool by the usable cores and forks.
     - bierail:miss:pool_in_pytest_workers (pending)
   * - I28
     - Slow bus crossings pulsed RXD: the steering drivers kicked DOM and DOMB past the rails, and the steering
       switches' channel charge pushed the outputs back.
     - serious
     - RC steering drivers, and neutralising dummies on OUTH and OUTL.
     - rows slow_crossing_dominant and slow_crossing_recessive, tests/test_crossing.py

The same review left three findings without a number. The guard-ring check passed a ring whose only tie was a
text label on its own Metal1, and a p+ ring with nSD drawn over it. Both are now failing cases in
tests/test_guard_rings.py, because a ring is tied to its net only through drawn metal to a port and a ring under
the opposite implant is refused. The rppd units are 1 um wide where the process specification recommends 2 um or
more for precision resistors. That stays as it is, because the matching is sized from the kit's mismatch model,
which the divider Monte Carlo in tests/test_divider_ngspice.py confirms.
