# Drawn front end (obl_rcg, obl_regamp, obl_mirror)

The three blocks of the front end are drawn by `layout/frontend.py` with klayout.db and the kit's device PCells (nmos, pmos, rppd, cmim). `make layout` writes `build/gds/obl_rcg.gds`, `build/gds/obl_regamp.gds` and `build/gds/obl_mirror.gds`, each with the block as its top cell, and `make layout-png` draws the pictures below from them. The script needs the `klayout` Python module, `PDK_ROOT` and `KLAYOUT_PATH` pointing at the kit's KLayout folder, which the Makefile sets. The PCells are placed one at a time from a single process.

Every block has a substrate ring (p+ tap, on vss) at its edge. PMOS devices sit in an n-well with its own n+ tap ring on vdd, and every row of transistors in the mirror outside the unit array has a tap strip of its own under it. Device terminals are joined by metal-2 bars across the fingers, and nets between rows run on metal-3 lines. Capacitor plates are brought out beside each cmim and taken down to metal 2 or metal 4. Resistors are straight rppd bars, and the long ones are split into equal segments in series. Every port is labelled on metal in the top cell with the schematic's name.

## obl_rcg

![obl_rcg](../img/layout_obl_rcg.png)

The common-gate device xcg (26 fingers of 10u/0.25u) sits above the input sink xsink (25 fingers of 2u/1u) at the lower left. The sink's gate filter xrf is drawn as two 48 um rppd segments beside them, and the 8 pF filter capacitor xcf fills the right side with its bottom plate tied to the ring. `in` runs on a short metal-3 line between the sink's drain bar and the common-gate device's source bar.

## obl_regamp

![obl_regamp](../img/layout_obl_regamp.png)

The input device xamp (12 fingers of 13.5u/0.5u) is placed at the lower left, with the load xload above it as two rows of 22 fingers of 4u/1u in one well. `out`, `in` and the load's gate `pgate` run on metal-3 lines beside the transistors. The 100 kOhm resistor xrb is drawn as four 49 um segments, next to the compensation resistor xrz. The coupling capacitor xcac (6.7 pF) and the compensation capacitor xcc (3.9 pF) are placed side by side on the right. `nb_amp` reaches no device in the schematic, so its label sits on an isolated metal-3 stub.

## obl_mirror

![obl_mirror](../img/layout_obl_mirror.png)

A column of 26 metal-3 lines at the left edge carries every net between the rows, one line a net at a 0.8 um pitch, and each row's bars run into it from the right. From the bottom up the block contains:

| area | content |
|---|---|
| bottom left | the filters of nb_in and pb_mir, the pcd-to-pcf resistor (each four 48 um segments) and the vcn and vcs resistors |
| bottom right | xcfn, xcfp and xccp (2.4 pF each) |
| middle right | xcb (1.1 pF), xcvcn and xcvcs (0.6 pF each) |
| rows 1 and 2 | xsfsink and xcpn, then xsf and xvcnd |
| row 3 | the cancellation sinks xcxn and xcyn |
| row 4 | their cascodes xcxnc and xcync |
| rows 5 and 6 | the fold and its cascodes |
| row 7 | the degeneration resistors of the unit array |
| n-well | the unit array, and above it the cancellation sources with their reference xcpd and xvcnp |

### Matching

The 16 PMOS units and 3 dummies form one row of 19 slots at a 6.6 um pitch, and each unit's degeneration resistor sits directly below it, in the same order, with dummy resistors under the dummy units. With i for the input units and a, b, c, d for the copies into xn, fx, yn and fy, the order is:

    x i a c d b b i d x c i a a c d b i x

Every group has its centroid on the middle slot. A group of three units can only share a centroid with the others if the row has a middle slot, so that slot holds a dummy (x) like the two ends. The groups a and b are mirror images of each other about the middle, as are c and d, so the two halves of each node pair also have equal second moments.

Each fold device (96u/1u and its 96u/0.5u cascode) is split into two halves of six fingers. The halves are placed in the order a c b d d b c a, with a to d for xfxd, xfxo, xfyd and xfyo, and the cascode row above follows the same order. Dummies close both rows. The cancellation sinks are interleaved as x y x y y x y x, where xcxn is drawn as four pieces of four fingers and xcyn as pieces of five, four, four and five fingers. Their cascodes follow the order x y y x. In the well, the PMOS cancellation sources are drawn as halves in the order x y, the reference xcpd, then y x, with the trim devices, xvcnp and dummies at the ends.

## Results

From `signoff run signoff/frontend.toml` on the extracted layout, with capacitance-only parasitics. Device counts are those that LVS compares after merging parallel devices and series resistors. The drawn instances, with halves and dummies, are 5, 10 and 110.

| block | size (um) | area (um²) | devices | DRC | LVS | wiring capacitance (fF) |
|---|---|---|---|---|---|---|
| obl_rcg | 131 x 84 | 11047 | 4 | clean | match | 105 |
| obl_regamp | 195 x 80 | 15655 | 6 | clean | match | 199 |
| obl_mirror | 200 x 156 | 31267 | 69 | clean | match | 1187 |

The row frontend_input_impedance is measured by the frontend_zin bench (`benches/frontend_zin.sp`). The bench holds obl_bias from the schematic, the stage level with the extracted obl_rcg and obl_regamp, the extracted obl_mirror with `sense` joined to `drain`, and the schematic biquad and buffer with their 2 pF loads, driven by the SiPM with all pixels unfired. It prints a failing figure when `in`, the supply current, the common-gate current or the amplifier current is out of range. The stage level still adds its estimated wire loads between the two leaves (100 fF on `in`, 40 fF on `gate`).

| largest \|Zin\|, 1 kHz to 30 MHz (Ohm) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| extracted layout (signoff run of 854d752, frontend_zin) | 18.75 | 25.63 | 29.08 | 12.33 |
| extracted layout, before the mirror's follower sink went to three fingers (signoff run, frontend_zin) | 18.11 | 24.70 | 27.87 | 12.07 |
| schematic, before that change (signoff sim --schematic, frontend_zin) | 17.56 | 23.87 | 27.00 | 11.72 |
| limit | 30 | 30 | 30 | 30 |

Before the follower change the layout's wiring added about 0.9 Ohm at ss_hot. With three follower fingers the margin there is 0.9 Ohm. The planted fault `mirror_drain_bars` fails lvs on obl_mirror, as it must.

Not run on the extracted layout: mismatch, resistance of the wires (parasitics "c"), antenna and density rules, and the obl_bias, shaper and buffer blocks, which every bench of `signoff/obelune.toml` simulates from their schematics. Those benches simulate obl_rcg, obl_regamp and obl_mirror from their extracted layouts.

## Failures met

| failure | cause | fix |
|---|---|---|
| drains of xamp and xload open in LVS | the drain bars stopped at the last finger and the stub to the metal-3 line started at the device's edge, leaving a gap | the bars run on to the metal-3 line |
| gate of xamp open | the metal-3 line of `in` started above the amplifier's gate bar | the line starts at the gate bar |
| xp, yp and vdd shorted in the mirror | the well tie of the unit array ran on metal 2 at the height of the cancellation sources' xp bar | the tie moved below the unit row |
| every PCell misplaced, areas up to twice as large | `DTrans(x, y)` with integer coordinates is read as rotation and mirror | placements are given as a `DVector` |
| pictures without colour or upper metals | the monochrome flag of `save_image_with_options` was set | colour output |
