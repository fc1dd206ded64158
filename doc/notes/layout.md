# Drawn front end (obl_rcg, obl_regamp, obl_mirror)

The three blocks of the front end are drawn by `layout/frontend.py` with klayout.db and the kit's device PCells (nmos, pmos, rppd, cmim). `make layout` writes `build/gds/obl_rcg.gds`, `build/gds/obl_regamp.gds` and `build/gds/obl_mirror.gds`, each with the block as its top cell, and `make layout-png` draws the pictures below from them. The script needs the `klayout` Python module, `PDK_ROOT` and `KLAYOUT_PATH` pointing at the kit's KLayout folder, which the Makefile sets. The PCells are placed one at a time from a single process.

Every block has a substrate ring (p+ tap, on vss) at its edge, and a p+ tap strip lies within 20 um of every part of N+ active outside the wells (LU.b), which `make latchup` (`layout/latchup.py`) checks on each block, since the kit's KLayout deck passes an N+ shape whole when any part of it is near a tie. PMOS devices sit in an n-well with its own n+ tap ring on vdd (on `vs` for the load of obl_regamp), and every row of transistors in the mirror outside the unit array has a tap strip of its own under it. Device terminals are joined by metal-2 bars across the fingers, and nets between rows run on metal-3 lines. Capacitor plates are brought out beside each cmim and taken down to metal 2 or metal 4. Resistors are straight rppd bars, and the long ones are split into equal segments in series. Every port is labelled on metal in the top cell with the schematic's name.

The supply and every branch current reach their devices on wide metal with arrays of cuts. The supply pins sit on straps beside the arrays they feed: metal 3 over the source bars in obl_rcg and obl_regamp, and top metal 1 over the unit array and over the fold and sink rows in obl_mirror, with a stack of vias down to every resistor head and every few microns of each tap strip. Each path is sized from the kit's DC current-density limits at the largest current the corners give, which is at the fast process, 85 C and 1.32 V (see Supply and current paths below).

## obl_rcg

![obl_rcg](../img/layout_obl_rcg.png)

The common-gate device xcg (26 fingers of 10u/0.25u) sits above the input sink xsink (25 fingers of 2u/1u) at the lower left. `in` is a metal-3 plate over the sink's drain bar and the common-gate device's source bar, joined to both along their length, with its pin at the left end. The sink's sources return on a metal-3 strap under the plate, where the vss pin is. A p+ tap strip runs from the left ring along the top of the common-gate device, just above its gate bar, since the ring lies 20.7 um from the device's top right corner. The gate filter xrf is drawn as two 48 um rppd segments beside the devices, and the 8 pF filter capacitor xcf is an nmos of six 12u/10u fingers to their right, its gate joined to the sink's gate at the lower resistor head and its channel strapped to the vss strap.

## obl_regamp

![obl_regamp](../img/layout_obl_regamp.png)

The source capacitor xcvs (150 pF) fills the left of the block as ten rows of 12 fingers of 10u/10u. Each row sits over its own p+ tap strip, which abuts the ring, and its channel strips are tied down to that strip on metal 1. Every gate bar is doubled by a metal-2 bar with a cut every 5 um, and the bars end on a 2 um metal-4 trunk of `vs` at the right of the array. The n-well across the top holds the pb_amp capacitor xcpb (40 pF) as three rows of the same fingers over n+ tap strips, and the current source xtop as two halves of 22 fingers of 36u/1u. A well tie runs beside and between the halves, since the 36 um fingers would otherwise leave their middle more than 20 um from a tie (LU.a). The gate bars of xcpb end on a metal-3 trunk of pb_amp with its pin, and xtop's gate bar is led out to the same trunk.

The load xload (33 fingers of 12u/0.35u) sits below the current source in a well of its own, tied to its source bar on `vs`, and the input device xamp (12 fingers of 13.5u/0.5u) sits below the load. `vs` runs from xtop's drain bar down the metal-4 trunk to the load's source bar. `out`, `in` and pgate run on metal-3 trunks of 1.0, 1.2 and 0.81 um to the right of the devices, with the pins of `out` and `in` on them. The amplifier's source bar lies on the tap strip of the eighth xcvs row, with a metal-3 strap over it and the vss pin at its left end. A p+ tap strip of its own runs under xamp, with the source strips tied down to it on metal 1, since the nearest other ties lie more than 20 um from the top of its 13.5 um fingers. vdd reaches xtop's source bar on a metal-3 plate over the current source, 20.5 um tall and 70 um long, with its pin at the right edge of the well.

The compensation capacitor xcc (4 fingers of 8u/10u) sits beside the array on a tap strip joined to that of the seventh xcvs row, and the compensation resistor xrz (8 um by 1 um) joins its gate bar to the `out` trunk. The bias resistors xrb1 and xrb2 are ten 49 um segments at the right, five from `in` to the middle join on pgate and five from there to nb_amp, whose pin is on a metal-2 stub at the last segment. The coupling capacitor xcac (6.7 pF) fills the lower right, with both plates led out to its right side and back under it on metal 2 to the `in` and pgate trunks.

## obl_mirror

![obl_mirror](../img/layout_obl_mirror.png)

A column of 27 metal-3 lines at the left edge carries every net between the rows, one line a net at a 0.8 um pitch, and each row's bars run into it from the right. From the bottom up the block contains:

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
| n-well | the unit array with the timing copy xpt1, and above it the cancellation sources with their reference, xvcnp and xcpbf |

vdd arrives on two top-metal-1 straps, one over the supply heads of the 19 degeneration resistors and one over the tap strip of the cancellation sources, joined by columns at both ends of the array. The pin is on the right-hand column, beside the well. Every resistor head has its own stack of eight cuts on each of via 1 to via 4 and two on top via 1, so the units see the same supply to within the strap's drop. vss arrives on a top-metal-1 plate over rows 3 to 6, 29.7 um tall to stay under the 30 um that would need slits, with stacks every 5 um along each tap strip and its pin beside the fold. The metal-3 lines of vdd and vss still serve the smaller currents of rows 1 and 2 and the capacitor plates, and each is tied up to its plate.

The bars that carry the fold and the cancellation currents are 1 um apart, and the six drain bars of the unit array 0.85 um apart, so that two cuts take each of them onto its metal-3 line. The timing copy's drain bar is the highest of the six, and the pin `t` sits on its metal-3 line at the left of the array, beside the bar.

The antenna rules need more gate on pbf than xvcnp's 4 um² under xcfp's two 40 um plates, whichever plate is on pbf. xcpbf, a 10u/2u PMOS with its gate on pbf and its channel on vdd, adds 20 um² of gate and a little capacitance to the filter, which is referred to vdd like the rest of it.

### Matching

The 17 PMOS units and 2 dummies form one row of 19 slots at a 6.6 um pitch, and each unit's degeneration resistor sits directly below it, in the same order, with dummy resistors under the dummy units. With i for the input units, a, b, c, d for the copies into xn, fx, yn and fy, and t for the timing copy, the order is:

    x i a c d b b i d t c i a a c d b i x

Every group has its centroid on the middle slot. A group of three units can only share a centroid with the others if the row has a middle slot, and that slot holds the timing copy, a group of one whose centroid is the slot itself. It held a dummy before the timing copy was added, so the row kept its length and the block its size. The groups a and b are mirror images of each other about the middle, as are c and d, so the two halves of each node pair also have equal second moments.

Each fold device (96u/1u and its 96u/0.5u cascode) is split into two halves of six fingers. The halves are placed in the order a c b d d b c a, with a to d for xfxd, xfxo, xfyd and xfyo, and the cascode row above follows the same order. Dummies close both rows. The cancellation sinks are interleaved as x y x y y x y x, where xcxn is drawn as four pieces of four fingers and xcyn as pieces of five, four, four and five fingers. Their cascodes follow the order x y y x. In the well, the PMOS cancellation sources are drawn as halves in the order x y, the reference xcpd, then y x, with the trim devices, xvcnp, xcpbf and dummies at the ends.

## Supply and current paths

Branch currents at the fast process, 85 C and 1.32 V, from the schematic (`signoff sim benches/blocks/frontend_rc.toml frontend_currents --corner ff_cold --at temp=85 --at vdd=1.32 --schematic`, revision 3ec64b1, deck `benches/blocks/dev_frontend_currents.sp`), against the kit's limits from the technology LEF of its standard cells: 1 mA/um on metal 1, 2 mA/um on metal 2 to metal 5, 15 mA/um on top metal 1, 0.4 mA a cut on via 1 to via 4 and 1.4 mA a cut on top via 1. At that corner the front end draws 361 uA through xcg and xsink, 2117 uA from the mirror's vdd and 1796 uA into its vss. The obl_regamp rows come from the same command at revision d422839, on the schematic with the load on `vs`, which gives 725 uA through xtop, xload and xamp (and 358 uA through xcg, 2105 uA from the mirror's vdd and 1786 uA into its vss). With the timing copy and its stand-in load on `t` (same command at revision 6f913d4) the mirror draws 2197 uA from vdd and 1787 uA into vss, and 93 uA leaves through `t`. Widths and cut counts are those that the script draws. The substrate tie strips of LU.b above xcg and under xamp carry no branch current: the first joins only the ring, and the second only xamp's source strips, which reach vss through their own bar.

| block | net | segment | layer | current (uA) | width (um) | limit (mA) | cuts | current a cut (uA) |
|---|---|---|---|---|---|---|---|---|
| obl_rcg | vss | sink source bar | metal 2 | 361 | 0.70 | 1.40 | 13 via 1 | 28 |
| obl_rcg | vss | strap to the pin | metal 3 | 361 | 1.00 | 2.00 | 35 via 2 | 10 |
| obl_rcg | in | sink drain bar | metal 2 | 361 | 0.70 | 1.40 | 13 via 1, 35 via 2 | 28, 10 |
| obl_rcg | in | common-gate source bar | metal 2 | 361 | 0.81 | 1.62 | 28 via 1, 34 via 2 | 13, 11 |
| obl_rcg | in | plate to the pin | metal 3 | 361 | 7.6 | 15 | | |
| obl_rcg | drain | common-gate drain bar to the pin | metal 2 | 361 | 0.81 | 1.62 | 26 via 1 | 14 |
| obl_regamp | vss | amplifier source bar | metal 2 | 725 | 0.81 | 1.62 | 14 via 1, 22 via 2 | 52, 33 |
| obl_regamp | vss | strap to the pin | metal 3 | 725 | 1.00 | 2.00 | | |
| obl_regamp | out | amplifier drain bar | metal 2 | 725 | 0.81 | 1.62 | 12 via 1, 4 via 2 | 60, 181 |
| obl_regamp | out | trunk | metal 3 | 725 | 1.00 | 2.00 | | |
| obl_regamp | out | load drain bar | metal 2 | 725 | 0.81 | 1.62 | 34 via 1, 4 via 2 | 21, 181 |
| obl_regamp | vs | load source bar | metal 2 | 725 | 0.81 | 1.62 | 34 via 1, 4 via 2, 4 via 3 | 21, 181, 181 |
| obl_regamp | vs | trunk from the current source to the load | metal 4 | 725 | 2.0 | 4.0 | | |
| obl_regamp | vs | current source drain bar | metal 2 | 725 | 0.81 | 1.62 | 44 via 1, 4 via 2, 4 via 3 | 16, 181, 181 |
| obl_regamp | vdd | current source source bar | metal 2 | 725 | 0.81 | 1.62 | 48 via 1, 126 via 2 | 15, 6 |
| obl_regamp | vdd | plate over the current source to the pin | metal 3 | 725 | 20.5 | 41 | | |
| obl_mirror | vdd | straps, 2.7 and 7.5 um, joined by 4.5 and 6 um columns | top metal 1 | 2197 | 2.7 | 40 | | |
| obl_mirror | vdd | each degeneration resistor's head | via stack | 95 | | | 8 on via 1 to 4, 2 top via 1 | 12, 48 |
| obl_mirror | vdd | each unit's source, from its resistor | metal 2 | 95 | 0.81 | 1.62 | 2 via 1 at each end | 48 |
| obl_mirror | vdd | tap strip of the cancellation sources | metal 1 | 577 in all, 25 a stack | 0.60 | 0.60 | 23 stacks of 3 on via 1 to 4, 2 top via 1 | 8, 13 |
| obl_mirror | vdd | drain of xsf, on the metal-3 line | metal 3 | 49 | 0.40 | 0.80 | 1 a level | 49 |
| obl_mirror | vss | plate over rows 3 to 6 | top metal 1 | 1665 | 29.7 | 446 | | |
| obl_mirror | vss | fold tap strip | metal 1 | 1156 in all, 68 a stack | 0.60 | 0.60 | 17 stacks of 3 on via 1 to 4, 2 top via 1 | 23, 34 |
| obl_mirror | vss | cancellation sink tap strip | metal 1 | 509 in all, 39 a stack | 0.60 | 0.60 | 13 stacks of 3 on via 1 to 4, 2 top via 1 | 13, 20 |
| obl_mirror | vss | rows 1 and 2 to the metal-3 line and up to the plate | metal 2, metal 3 | 131 | 0.40 | 0.80 | 1 a level | 131 |
| obl_mirror | drain | input units' drain bar | metal 2 | 361 | 0.40 | 0.80 | 8 via 1, 2 via 2 | 45, 181 |
| obl_mirror | xn, fx, yn, fy | copies' drain bars | metal 2 | 279 to 285 | 0.40 | 0.80 | 6 via 1, 2 via 2 | 48, 143 |
| obl_mirror | t | timing copy's drain bar to its pin | metal 2, metal 3 | 93 | 0.40 | 0.80 | 2 via 1, 2 via 2 | 47, 47 |
| obl_mirror | fx, xp, fy, yp, fxs to fyo | fold and cascode bars | metal 2 | 285 to 293 | 0.40 | 0.80 | 6 or 8 via 1, 2 via 2 | 49, 147 |
| obl_mirror | xn, cxn, yn, cyn | cancellation sink and cascode bars | metal 2 | 242 to 268 | 0.40 | 0.80 | 2 via 2 | 134 |
| obl_mirror | xp, yp | cancellation source bars | metal 2 | 239, 256 | 0.40 | 0.80 | 1 via 2 | 256 |

A tap strip carries only the current of the devices between two stacks, at most about 70 uA on the fold's. The MOS capacitors xcvs, xcpb and xcc carry no DC current, so they appear in no row of the table. The cancellation sources' bars reach their metal-3 lines with one cut each, at 64% of its limit, since their row keeps its bars 0.8 um apart. The `in` plate and the vss strap of obl_rcg reach their pins at the left edge. The level of the input stage joins the pins of obl_rcg and obl_regamp, so the wire between them is the level's to draw.

## Results

From `signoff run signoff/frontend.toml` on the extracted layout, with capacitance-only parasitics, at revision 8c25a4d (SIGNOFF PASS; the tie strips of LU.b added 0.39 fF on `gate` in obl_rcg and 0.40 fF in obl_regamp, mostly on `in` and comp, against the run of 666d443). Device counts are those that LVS compares after merging parallel devices and series resistors. `make latchup` at the same revision finds every part of N+ active within 20 um of a substrate tie in all three blocks.

| block | size (um) | area (um²) | devices | DRC | LVS | wiring capacitance (fF) |
|---|---|---|---|---|---|---|
| obl_rcg | 118 x 64 | 7588 | 4 | clean | match | 178 |
| obl_regamp | 212 x 176 | 37390 | 10 | clean | match | 2617 |
| obl_mirror | 200 x 158 | 31568 | 73 | clean | match | 1236 |

Most of the wiring capacitance of obl_regamp lies between the gate straps of the MOS capacitors and their channels' nets (1528 fF from `vs` to vss over xcvs and 664 fF from pb_amp to vdd over xcpb and xtop), where it adds to those capacitors. The signal nets carry 49 fF (`in`), 54 fF (`out`), 95 fF (pgate) and 43 fF (comp) in all. The block is 2.4 times its drawing with the load's source on vdd (195 x 80 um), since the 150 pF and 40 pF MOS capacitors take 15600 um² of gate between them.

The row frontend_input_impedance is measured by the frontend_zin bench (`benches/frontend_zin.sp`). The bench holds obl_bias from the schematic, the stage level with the extracted obl_rcg and obl_regamp, the extracted obl_mirror with `sense` joined to `drain`, and the schematic biquad and buffer with their 2 pF loads, driven by the SiPM with all pixels unfired. It prints a failing figure when `in`, the supply current, the common-gate current or the amplifier current is out of range. The stage level still adds its estimated wire loads between the two leaves (100 fF on `in`, 40 fF on `gate`).

| largest \|Zin\|, 1 kHz to 30 MHz (Ohm) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| extracted layout with the substrate ties of LU.b, capacitance only (signoff run of 8c25a4d, frontend_zin) | 19.05 | 25.24 | 27.75 | 13.94 |
| extracted layout with the timing copy and its stand-in load on `t`, capacitance only (`signoff sim signoff/frontend.toml frontend_zin --corner tt,ss_cold,ss_hot,ff_cold -j 1 --samples 0` at 6f913d4) | 19.04 | 25.24 | 27.75 | 13.94 |
| extracted layout, capacitance only (signoff run of 666d443, frontend_zin) | 18.85 | 24.91 | 27.30 | 13.87 |
| extracted layout with the load's source on vdd, capacitance only (signoff run of 26e62c1, frontend_zin) | 18.81 | 25.70 | 29.16 | 12.38 |
| extracted layout of the first drawing, capacitance only (signoff run of 854d752, frontend_zin) | 18.75 | 25.63 | 29.08 | 12.33 |
| limit | 30 | 30 | 30 | 30 |

The common-gate device's Vds at ss_hot is 393 mV in the run of 666d443, as in that of 26e62c1 and with the timing copy.

The planted fault `mirror_drain_bars` fails lvs on obl_mirror, as it must (run of 666d443, and `signoff run signoff/frontend.toml --only faults` at 6f913d4 with the timing copy).

### Wire resistance

`benches/blocks/frontend_rc.toml` is the front end of `signoff/frontend.toml` with `parasitics = "rc"` and the project's corner ss_hot_bcs, and `benches/blocks/obelune_rc.toml` is the sign-off configuration with the three drawn blocks at "rc". Both are for design only, and the sign-off keeps capacitance-only extraction. `make zin-rc` runs the frontend_zin bench of the first at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs.

| largest \|Zin\|, 1 kHz to 30 MHz (Ohm), extracted "rc" | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| frontend_zin, with the timing copy and the substrate ties of LU.b (`make zin-rc` at a317e78) | 19.51 | 25.76 | 28.44 | 14.26 | 24.23 |
| frontend_zin, the run of `make zin-rc` with `-j 1` at 666d443 | 19.20 | 25.29 | 27.85 | 14.09 | 23.73 |
| frontend_zin, load's source on vdd (`make zin-rc` at 26e62c1) | 18.75 | 25.40 | 28.92 | 12.44 | 22.83 |
| frontend_zin, first drawing (ss_hot alone at 7f578f2) | | | 38.15 | | |
| limit | 30 | 30 | 30 | 30 | 30 |

At 666d443 the common-gate device keeps 392 mV of Vds at ss_hot with wire resistance (391 mV at 26e62c1, 313 mV with the first drawing), against 393 mV with capacitance only, and the figures are within 0.6 Ohm of the capacitance-only run of the same revision. At ss_hot_bcs it keeps 337 mV. At a317e78 it keeps 392 mV at ss_hot and 337 mV at ss_hot_bcs, and the figures lie within 0.7 Ohm of the capacitance-only run of 8c25a4d; against 666d443 they rose by 0.2 to 0.6 Ohm, as the capacitance-only figures did when the timing copy was drawn.

The sign-off copy with wire resistance gave the same input impedance from its zin bench as frontend_zin with the load's source on vdd (`signoff sim benches/blocks/obelune_rc.toml zin --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs -j 1 --samples 0` at 26e62c1: 18.75, 25.40, 28.92, 12.44 and 22.83 Ohm). Its noise bench at ss_hot (`signoff sim benches/blocks/obelune_rc.toml noise --corner ss_hot --samples 0`) gives 18.39 pA/rtHz at 10 MHz with 100 pF at a317e78 (with the timing copy and the ties of LU.b) and 18.07 at 666d443, against 17.79 with capacitance only (`signoff sim signoff/obelune.toml noise --corner ss_hot --samples 0`, same revision) and the specification's 20. The schematic of the same cells gives 17.8 (Input stage, section Supply rejection, Attempts), so the drawing adds nothing at capacitance only. The amplifier's share is 11.2 pA/rtHz with wire resistance and 10.8 with capacitance only, and the input sink's 7.3 and 7.1. No single wire is among the three largest contributors, which are shaper devices of about 1.9 pA/rtHz each. With the load's source on vdd (26e62c1) the two runs gave 17.50 and 17.25, with the sink's share about 7.1 to 7.3 pA/rtHz, where it was 6.4 with the 8 pF cmim filter capacitor (17.15 in all, extracted "rc", 2de8e64).

Magic's resistance extraction splits each net into pieces named NET__*, so the noise post takes every piece of `gate` as the common-gate device's gate. With the supply straps in place but the signal paths not yet widened (revision 3ec64b1, same command) the input noise was 17.7 pA/rtHz, and the noise bench's worst wires were the amplifier's `in` trunk and the top-plate via of xcac (30 and 47 Ohm, 3.3 and 1.6 pA/rtHz at 10 MHz), wires on vss and nbf in obl_rcg (1.7 and 1.8 pA/rtHz), where the sink filter's capacitor returned to vss through the 0.6 um ring and reached the sink's gate over an 80 um metal-2 line, and the via stack of xcac's bottom plate on `pgate` (1.5 pA/rtHz). Together the wires made 5.3 pA/rtHz of the 17.7 in quadrature. The trunks were widened, the plate leads given via arrays and the filter capacitor's terminals led out beside the sink's gate and the vss strap, which gave 17.1 pA/rtHz (`signoff sim benches/blocks/obelune_rc.toml noise --corner ss_hot --samples 0`, revision 2de8e64, before the filter capacitor became a MOS capacitor).

### Antenna rules

`make antenna` runs the kit's KLayout antenna deck (`run_drc.py --antenna_only --mp=1`) on each drawn block, one at a time, with its run folders under `build/antenna/`, and fails on any violation, on a missing or unreadable report and on a deck that stops. At 666d443 all three blocks are clean (`make antenna`), as they are with the timing copy at 74d6a60, obl_regamp with xcac's plates on `in` (81 um² of gate on xamp) and pgate (139 um² on xload), and the long gate straps of xcvs and xcpb on gates of 12000 and 3600 um². With the first drawing obl_mirror failed Ant.b on metal 5, top metal 1 and top metal 2 at the gate of xvcnp, and the same script reports those three rules on it.

Not run on the extracted layout: mismatch and density rules, and the obl_bias, shaper and buffer blocks, which every bench of `signoff/obelune.toml` simulates from their schematics. Those benches simulate obl_rcg, obl_regamp and obl_mirror from their extracted layouts.

## Open items

The level of the input stage still adds its estimated wire loads between obl_rcg and obl_regamp (100 fF on `in`, 40 fF on `gate`), since the wire between the two blocks is the level's to draw.

## Failures met

| failure | cause | fix |
|---|---|---|
| drains of xamp and xload open in LVS | the drain bars stopped at the last finger and the stub to the metal-3 line started at the device's edge, leaving a gap | the bars run on to the metal-3 line |
| gate of xamp open | the metal-3 line of `in` started above the amplifier's gate bar | the line starts at the gate bar |
| xp, yp and vdd shorted in the mirror | the well tie of the unit array ran on metal 2 at the height of the cancellation sources' xp bar | the tie moved below the unit row |
| every PCell misplaced, areas up to twice as large | `DTrans(x, y)` with integer coordinates is read as rotation and mirror | placements are given as a `DVector` |
| pictures without colour or upper metals | the monochrome flag of `save_image_with_options` was set | colour output |
| largest Zin 25.1 / 32.6 / 38.2 / 16.9 Ohm at tt / ss_cold / ss_hot / ff_cold with wire resistance (frontend_zin, extracted "rc") | the mirror's vdd came on one 0.4 um metal-3 line from its far end, and the degeneration resistors hung on a 0.3 um metal-1 bar fed from one end, so their supply ends sat 54 to 71 mV low at ss_hot and the common-gate device lost 80 mV of Vds; single cuts in the stage's and amplifier's current paths | top-metal supply straps with a via stack on every resistor head and along every tap strip, metal-3 straps and plates with via arrays in the stage and amplifier |
| Ant.b on metal 5, top metal 1 and top metal 2 at the gate of xvcnp | xcfp's 40 um plates on pbf, whose only gate was 4 um² | 20 um² of PMOS gate on pbf (xcpbf); swapping the plates would not do, since the top plate is 39 um square as well |
| Magic's resistance extraction of obl_mirror stopped with a segmentation fault | a dantenna diode on pbf, first tried as the antenna fix | the gate area of xcpbf in its place |
| TM1 slit rule on the mirror's vdd plate | one top-metal-1 plate 36 um tall over the well | two straps joined at both ends |
| metal-2 notches on the wide bars | two-row via pads 0.81 um tall on 0.80 um bars | bars 0.81 um wide |
| top-metal-1 notch at xcac's top-plate stub | a via array whose pad was taller than the 2 um stub | the stub is as tall as the pad |
| obl_regamp's vss strap open from the substrate in LVS (an untied substrate net with the bodies of xamp, xcc and xcvs) | xamp was placed 1.2 um above the height at which its source bar lies on the tap strip of an xcvs row, so the tie via missed the strip | xamp placed so that its source bar lies on the eighth row's tap strip |
| Cnt.b and CntB at the ends of the capacitor rows' tap strips | strips that overlapped the ring or each other got contact grids of their own too close to the ring's | each strip abuts the ring's inner edge, and the strip of xcc is joined to its neighbour on metal 1 across a 0.8 um gap that keeps their pSD apart (pSD.b) |
| LU.b in xcg of obl_rcg and xamp of obl_regamp (each part of N+ active within 20 um of a p+ tie), not shown by the sign-off's deck | the top right corner of xcg lay 20.7 um from the ring, and the top of xamp 20.2 to 22.7 um from the ring and the capacitor rows' strips; the kit's deck passes a shape that any grown tie touches | a tap strip above xcg from the ring and one under xamp on its source strips, and `make latchup` measuring every part |
| LU.a in xtop | one device of 44 fingers of 36 um left its middle more than 20 um from an n+ tie | two halves of 22 fingers with a well tie beside and between them |
| V2.b at the pgate and pb_amp trunks | two links reached a trunk at nearly one height, each with its own via 2 | one via, with the second link joined to the first on metal 2 |
