# Shaper and output buffer (obl_gm, obl_cmfb, obl_trimcap, obl_buffer, obl_biquad)

## Design

The shaper is a two-integrator gm-C loop on the node pairs x and y. Every transconductor is built from one cell, obl_gm, a unit of about 50 uS that is repeated where more is needed. Here a transconductance G is the current into each output node for a differential input voltage, so a unit of G driven by v gives +G·v into outp and -G·v into outn. The mirror puts +k·i into xp and yp and -k·i into xn and yn, and with C the capacitance from each node to vss the loop gives

    H(s) = (yp - yn) / i = (k / G_f) (1 + s·C_1/G_2) / (1 + s·C_1·G_q/(G_2·G_f) + s²·C_1·C_2/(G_2·G_f))

| function | connection | units | G (uS) | output pair |
|---|---|---|---|---|
| gm_f | y to x, inputs crossed | 3 | 150 | x |
| gm_2 | x to y | 1 | 50 | y |
| gm_q | y to y, inputs crossed | 2 | 100 | y |

With C_1 = 4.5 pF and C_2 = 2.2 pF per side (code 3), the zero sits at C_1/G_2 = 45 ns, the poles near 18 ns with Q about 0.6, and an event peaks 20 ns after it starts. Because gm_2 is one unit, C_1 is half the value of the architecture plan and x swings twice as far, which the ±0.3 V input range of a unit absorbs.

Each pair has exactly one obl_cmfb, which drives the loads of the three units whose outputs land on that pair. The CMFB compares each node with vcm in its own degenerated NMOS pair, and the vcm halves of both pairs feed a PMOS diode on `cmc`. Every load is three fingers of that diode, so 10 uA in the diode gives 30 uA in each load and the loads exactly carry the unit tails at balance. The loop's dominant pole is the integrating node, and the second pole is `cmc`, which short loads (l = 0.5 um) keep well above the loop's crossover (20 to 36 MHz).

obl_trimcap places one fixed cap_cmim unit and switched units of 1, 2 and 4 from each node to vss. Each switched unit has its own NMOS switch with its gate on a trim pin, so the switch always sees the full supply. The fixed part is one unit, not two, because the node's own capacitance (transconductor drains and gates, CMFB gates, follower, mirror output, wiring) makes up the rest of the 40% of code 0. The level deck sets cunit = 1.05 pF on x and 0.44 pF on y.

obl_buffer holds two NMOS source followers (40u/1u, body on vss) with 100 uA sinks of the bias convention. The followers run in weak inversion so that the outputs stay near 0.2 V and leave the sinks in saturation.

## Sizing

| device | size | reason |
|---|---|---|
| pair, obl_gm | 10u/0.5u, 2 fingers | near weak inversion, so a unit stays within 0.5% of a line at ±0.23 V and 1.1% at ±0.3 V (DC sweep at tt) |
| degeneration, obl_gm | rppd 1u × 60u, about 16 kOhm | G = 1/(R + 2/gm) near 50 uS |
| tails, obl_gm | 2 × 30 uA, 2u fingers | at the baseline gm_f carries ±34.5 uA per side over three units |
| loads, obl_gm | 6u/0.5u, 3 fingers | mirror the CMFB diode 3:1, short for a fast `cmc` |
| sense pairs, obl_cmfb | 8u/1u, 2 × 20 kOhm, 10 uA tail | keep the loop below the `cmc` pole and sense ±0.12 V per side linearly |
| switches, obl_trimcap | 5u/0.13u a unit | on-resistance puts a unit's corner above 300 MHz |

## Static offsets from the mirror

The baseline of y is set by a differential current into x, and a second one into y holds x near zero. Both are given as the current into p minus the current into n, at the typical corner.

| pair | current | effect |
|---|---|---|
| x | -69 uA (34.5 uA out of xp, 34.5 uA into xn) | y rests at -237 mV |
| y | -52 uA (26 uA out of yp, 26 uA into yn) | x rests at -19 mV |

These are twice the numbers of the architecture plan, because the plan counts the current of one side.

## Results

All figures are from the schematic, with obl_bias supplying the lines and vcm. The testbench fixture (`benches/blocks/dev_biquad_fixture.sp`) drives each node with the mirror's 100 kOhm and 0.2 pF, the static offsets above, and k·i(t) with i(t) = (Q/45 ns)·exp(-t/45 ns) and a 1.5 ns rise. Each output carries 2 pF. Runs are `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` with the benches bq_event, bq_cmfb, bq_linearity and bq_trim, made with the first cut of the shaper (one fixed trim unit, cunit 1.05 pF and 0.44 pF). The trim bank has changed since, and the channel's own figures are in the README.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| peak at the pins, 4 pC, code 3 (mV) | 355 | 381 | 359 | 340 |
| swing of y, differential (mV) | 415 | 446 | 426 | 392 |
| swing of yp alone (mV) | 208 | 223 | 215 | 196 |
| follower gain | 0.856 | 0.854 | 0.842 | 0.866 |
| baseline of y (mV) | -237 | -269 | -261 | -211 |
| peaking time of y, code 3 (ns) | 19.3 | 22.0 | 21.5 | 16.9 |
| peaking time at the pins, code 3 (ns) | 20.8 | 23.8 | 23.3 | 18.1 |
| peaking time at the pins, code 0 to 7 (ns) | 11.5 to 29.6 | 13.5 to 33.6 | 13.0 to 32.8 | 10.1 to 26.0 |
| span down and up (%) | 44.6, 42.6 | 43.3, 41.4 | 44.0, 41.1 | 44.5, 43.8 |
| trimmed code and peaking time (ns) | 3, 20.8 | 2, 20.7 | 2, 20.3 | 4, 20.3 |
| INL at the pins, 0.25 to 4 pC (% of full scale) | 0.04 | 0.06 | 0.18 | 0.04 |
| CMFB phase margin, worst of x, y and codes 0, 7 (deg) | 71.6 | 72.3 | 78.1 | 67.8 |
| common-mode error of x and y (mV) | -20, -22 | -16, -20 | -42, -48 | -8, -9 |

The peaking time of every code at each corner is printed by `bq_trim`. At tt the shaper and buffer draw about 560 uA (six units of 58 uA, two CMFB of 19 uA, two followers of 89 uA).

## Design failures and fixes

| failure | cause | fix |
|---|---|---|
| common mode of x and y 100 mV below vcm | tail sinks of one wide finger and CMFB sinks of 1 um carried other currents than the 2u/1u line diode | every sink and load uses fingers of the bias convention, tails of 30 uA |
| common mode still 70 mV low | a 40 kOhm degeneration dropped 0.2 V, leaving the CMFB tail in triode | 20 kOhm a side and wider sense devices |
| CMFB phase margin 54 deg on x at code 0 | `cmc` pole near 25 MHz from six 1 um loads | loads and diode at l = 0.5 um |
| trim code 0 at 53% of code 3 on y | two fixed units plus 0.58 pF of node capacitance | one fixed unit |
| peaking-time measure failed | an exact match with the sampled maximum is never crossed | the time is the midpoint of the two crossings 10 uV below the peak |

## Open points

The unit tails draw 360 uA against the plan's three tails of 70 uA. With a full split injection of ±k·i a side, gm_f must carry ±34.5 uA per side at the baseline, which a 35 uA side cannot. The total stays within the power row.

The common mode sits 20 mV below vcm at tt and 48 mV below at ss_hot, where vcm is 708 mV at 1.08 V and the loads have little headroom. At ss_cold the bias lines carry 6.7 uA, so the tails and followers run at two thirds of their current. Linearity and margin still hold there.

Codes 6 and 7 lower the full-scale peak at the pins to 309 and 297 mV at tt, because the zero follows C_1. The CMFB was checked with the node capacitance of codes 0 and 7 only. Mismatch and noise of the shaper were not simulated.
