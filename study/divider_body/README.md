# Tub study of the divider T units

This study puts each pin-side T unit of the input divider on the isolated p-well of its own isolbox and tries three ways to bias the tubs. It builds each variant from cells/canrx_divider.spice, runs the DC grid and the pin step in ngspice, and prints every figure as a `name = value` line with a verdict.

You run the three schemes at tt, sf_cold and ff_cold with the following command.

```
build/venv/bin/python study/divider_body/tubs.py
```

You pick schemes and corners with `--schemes` and `--corners`. The hot corners need `--no-outer`, which leaves out only the tub to substrate junction because the kit's ddnwpsub does not converge at 85 C and above with xd of 0.6 um or more.

## Schemes

| Scheme | P-well | Tub charged from | Tub discharged by |
|---|---|---|---|
| tie | unit's tap-side end | p+ diode from the unit's pin-side end | rhigh ladder tub to tub down to VSS |
| or | unit's tap-side end | p+ diodes from the node one unit higher and from VREFP | same ladder |
| short | shorted to its own tub | p+ diode from the unit's pin-side end | same ladder |

Each tub is an isolbox of 6 x 106 um with xd = 1 um, which gives the outer junction a breakdown of 31.5 V. Every charging diode is a dpantenna of 0.78 x 0.78 um, and every ladder unit is an rhigh of 0.5 x 30 um.

## Results

The limits are 3.6 V on every resistor terminal pair, 0.3 V forward on the p-well to tub and tub to substrate junctions, and 80 % of breakdown in reverse (7.76 V inner, 25.2 V outer, 9.71 V for the dpantenna). The resistor figure is set by the A arm's VREFP to VSS pair, which equals the corner VDD in every run.

| Scheme | Corner | Inner forward | Outer forward | Worst reverse | Step | Verdict |
|---|---|---|---|---|---|---|
| tie | tt | 0.64 V at 2.8 uA | 0.57 V at 3.6 uA | 14.1 V outer | stops at 1.95 us | fail |
| tie | sf_cold | 0.79 V at 1.4 uA | 0.76 V at 4.3 uA | 14.2 V outer | stops at 1.97 us | fail |
| tie | ff_cold | 0.81 V at 3.0 uA | 0.75 V at 3.3 uA | 14.0 V outer | stops at 1.94 us | fail |
| or | tt | 0.58 V at 0.30 uA | 0.00 V | 14.3 V on the VREFP diode | complete | fail |
| or | sf_cold | 0.72 V at 42 nA | 0.00 V | 14.3 V on the VREFP diode | complete | fail |
| or | ff_cold | 0.73 V at 69 nA | 0.00 V | 14.2 V on the VREFP diode | complete | fail |
| short | tt | 0 V | 0.00 V | 14.1 V outer | complete | pass |
| short | sf_cold | 0 V | 0.00 V | 14.2 V outer | complete | pass |
| short | ff_cold | 0 V | 0.03 V | 14.0 V outer | complete | pass |

The tie scheme leaves the tub one diode drop under the pin-side end, so the p-well forward-biases into its tub whenever a unit carries less than about a diode drop. This happens in normal operation and over most of the grid. In the step the falling p-wells also pull their tubs below the substrate through the p-well to tub capacitance, and ngspice stops there. The or scheme keeps every tub above the substrate and finishes the step, but with VDD at 0 V the VREFP diode sees the top tub at about 14.3 V against a 9.71 V limit, and no divider node is high enough to lift the top tubs over their p-wells when the pin is a little above the tap.

The short scheme passes because it is variant 2 in a larger well. With the p-well shorted to the tub, the inner junction never sees a voltage, and the body is the island of variant 2 with the isolbox's outer junction in place of ddnwpsub.
