# Latch and output

The summing stage of canrx_input_stage delivers two currents, OUTH and OUTL. canrx_latch turns them into voltages on rppd loads, decides on their difference in a decision stage, and adds the receiver's hysteresis in current. canrx_output turns the decision into a single-ended signal and drives RXD through an inverter chain. RXD is high while the bus is recessive and low while it is dominant.

The hysteresis is made in current. While the bus reads recessive a small current I_h, mirrored from the bias, flows into OUTH, and while it reads dominant into OUTL. The stage then balances at a tap differential of I_h / gm on one side or the other, so the hysteresis at the taps is 2 I_h / gm and at the bus 2 I_h / (gm k), where k is the divider's ratio. It does not depend on the load resistance, so the loads can stay low (26 kohm, a gain gm R of about 2.6) and the summing outputs recover quickly after a bus edge. The state that steers I_h is taken from the inverter chain (DOM and DOMB), so the loop gain is large and the steering switches fully on either side of the thresholds.

The steering must never push the outputs back towards the old state, because at a slow bus crossing the stage has passed its threshold by microvolts when RXD switches. Two parts of the design see to that. Each of DOM and DOMB comes from a small inverter through an RC, so it moves monotonically over about 15 ns and stays within the rails. The DOM driver switches at a higher level of n1 than the chain's second inverter, so that on the DC curve the steering has moved before RXD reads dominant. Each output also carries a dummy switch on the other output's steering signal: a steering switch works in triode, and as its gate moves it gives up or takes its channel charge before its current changes, so the dummy puts the same charge on the other output and only the common mode moves.

## Ports

| port of canrx_latch | direction | meaning |
| --- | --- | --- |
| OUTH, OUTL | input | the summing stage's outputs, loaded here by rppd resistors to an inner reference |
| LA, LB | output | the decision stage's nodes; LA rises as the bus goes dominant |
| DOM, DOMB | input | the receiver's state from canrx_output, high and low while the bus reads dominant |
| VDD, VSS | supply | 3.0 V to 3.6 V, ground |
| VBP | input | the PMOS bias gate from canrx_bias |

| port of canrx_output | direction | meaning |
| --- | --- | --- |
| LA, LB | input | the decision stage's nodes |
| DOM, DOMB | output | the state, for the latch's steering |
| RXD | output | high while recessive, low while dominant, 15 pF load |
| VDD, VSS | supply | 3.0 V to 3.6 V, ground |

## Devices

`bierail size latch` and `bierail size output` size both cells from the gm/ID tables and the record's stage, divider and bias. The design targets are in design/canrx.toml, sections [latch] and [output].

| device | role | sizing rule |
| --- | --- | --- |
| XRLH, XRLL | loads, rppd 1 um wide | 26 kohm at the typical corner |
| XMRS, XMRD | load reference, a PMOS source of three bias units into an NMOS diode | the diode's length puts the reference at 1.25 V at tt with the outputs' current at 2.5 V |
| XMLT, XML1, XML2 | decision pair, PMOS in an n-well on its common source, tail of two bias units | pair at gm/ID 15 on half the tail |
| XMD1, XMD2, XMX1, XMX2 | diodes and cross-coupled devices, 4 and 3 fingers of 1 um (beta 0.75) | no hysteresis of their own |
| XMHT, XMH1, XMH2 | hysteresis source and steering switches | the source's length gives I_h for 60 mV of bus hysteresis at tt and 2.5 V |
| XMN1, XMN2 | neutralising dummies, drain and source on OUTL (gate DOM) and on OUTH (gate DOMB), in the switches' n-well | the steering switch's size |
| XMO1 to XMO4 | differential to single ended, the diodes' currents mirrored once | PMOS mirror at gm/ID 5 |
| XI1 to XI5 | inverter chain, tapered from 1 um to the last stage | the last NMOS gives a 3 ns edge into 15 pF at ss_hot |
| XS1, XS2 | steering drivers from n1 (DOM) and n2 (DOMB) | the first inverter's NMOS under a PMOS 5 times as wide, stronger than the second inverter's 2.5, so that DOM moves before RXD switches |
| XRS1, XRS2, XSC1, XSC2 | RC from each driver to DOM and DOMB, rhigh 0.5 um wide and a 5 um x 5 um NMOS gate | 130 kohm at the typical corner |

The sizing refuses a design whose hysteresis leaves the specification's 25 mV to 150 mV at any corner and common-mode point, whose stage cascodes, decision tail or hysteresis source lack 0.1 V of headroom where the decision is made, whose delay with the taps leaves no margin to 80 ns, or whose core current passes 150 uA at the specification's five corners, naming the corner and point. Far from the thresholds the outputs swing further and may take a stage cascode into triode, which only clips that swing. The record holds those margins too (full_swing_margin_v).

## The form chosen

The sizing works out both forms of hysteresis from the tables at every corner and common mode: the current form as drawn, and the Allstot form (decision circuit of beta 2 on 98 kohm loads, its pair at the same gm/ID). Both stay within the window, so the choice falls on the form whose summing outputs recover fastest, because that recovery sets the delay rows.

| form | bus hysteresis over 5 corners and 11 common modes | outputs' time constant, slowest corner |
| --- | --- | --- |
| current (chosen) | 48.3 mV to 89.0 mV | 3.94 ns |
| Allstot | 56.1 mV to 83.2 mV | 14.84 ns |

The record's latch.form_reason gives the same in words. The figures come from `make size` on the design and record committed with this document. The time constants count the neutralising dummies on each output.

## Predicted figures

From the sizing record (`make size`, the same run), over the 11 common-mode points of the threshold rows and, for the delays, the worst of the 5 points of the delay rows:

| corner | hysteresis, mV | dominant threshold, mV | recessive threshold, mV | core current, uA | taps to RXD, dominant / recessive, ns | taps, ns |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 59.8 to 69.2 | 709.2 to 769.8 | 644.6 to 700.6 | 105.1 | 11.8 / 12.1 | 8.8 / 10.6 |
| ss_hot | 74.9 to 87.3 | 655.0 to 717.2 | 575.1 to 630.2 | 112.2 | 13.8 / 14.9 | 8.6 / 13.0 |
| ff_cold | 48.7 to 56.5 | 765.2 to 828.8 | 710.8 to 772.3 | 105.6 | 10.2 / 10.0 | 9.0 / 8.5 |
| sf_cold | 48.2 to 56.6 | 643.8 to 679.9 | 589.7 to 624.9 | 89.0 | 10.6 / 11.2 | 7.6 / 11.6 |
| fs_hot | 74.9 to 89.0 | 776.6 to 862.6 | 697.2 to 773.7 | 128.8 | 13.3 / 13.2 | 10.0 / 9.6 |

The hysteresis rises with temperature, because the pairs' gm/ID falls while I_h follows the bias. The thresholds sit half the hysteresis either side of the divider's balance, which the n-well islands raise by up to 70 mV near 0 V common mode. The core current counts the stage and bias, the reference, the decision tail, I_h and the output mirror, whose current flows only while the bus reads dominant.

The delay from the taps to RXD comes from a model that steps the bus through the divider's own step response and integrates the summing outputs, the decision nodes and the mirror's output as single nodes with the tables' currents and capacitances, then adds the chain's stages. It leaves out the decision stage's regeneration and the mirror's inner node, so expect it to read short. The delay bench, which is not written yet, is to hold it to a run of its own.

## Thresholds on the schematics

The threshold bench (doc/benches.md) reads the thresholds and hysteresis at every corner and common mode. On the schematics at commit 0475520 the dominant threshold lies from 641.4 mV to 862.9 mV, the recessive from 571.3 mV to 764.6 mV and the hysteresis from 49.5 mV to 100.2 mV, and `bierail verify --receiver --values` on that run finds the record's thresholds within 5.1 mV (dominant, ff_cold at -1 V) and 10.9 mV (recessive, fs_hot at 0 V) and its hysteresis within 13 % (fs_hot at 0 V). The record's hysteresis reads low at the hot corners (x1.127 at fs_hot and 0 V), and the cause is not located yet.

With the NMOS input pair drawn at half its width (the halved_nmos_pair fault's netlist, run by hand on the schematics of commit 0475520) the thresholds and the hysteresis stay inside their windows: at tt the dominant threshold reads 708.8 mV to 768.9 mV, the recessive 632.4 mV to 693.1 mV and the hysteresis 65.0 mV to 81.0 mV, because the divider's ratio sets the thresholds and the halved pair only lowers the gm that the steered current works against. gm_flatness sees the fault, 22.6 % at tt and 29.4 % at sf_cold against 20 % (`signoff sim signoff/canrx.toml threshold gm --schematic`), and `bierail verify --pairs` catches it on the pair's VGS, as before.

## Checked against ngspice

`bierail verify --receiver` runs the bias, stage, latch and output at every corner with the taps 40 mV apart either way, checks that RXD is high and then low, and holds the larger VDD current to the record's core current within 10 %. With `--values` it holds both thresholds within 15 mV and the hysteresis within 25 % of the threshold bench's figures in signoff's spec/values.csv, at every corner and common mode. `make test` runs it after sign-off.

| corner | core current, record | simulated, RXD high / low |
| --- | --- | --- |
| tt | 105.1 uA | 96.13 / 106.41 uA |
| ss_hot | 112.2 uA | 101.72 / 111.30 uA |
| ff_cold | 105.6 uA | 98.71 / 110.79 uA |
| sf_cold | 89.0 uA | 81.20 / 90.67 uA |
| fs_hot | 128.8 uA | 119.07 / 130.56 uA |

The simulated currents come from `bierail verify --receiver` at commit 7650bb7. The output mirror draws its current only with RXD low, which is why the two states differ by about 10 uA.
