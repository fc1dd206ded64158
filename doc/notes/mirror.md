# Current mirror (obl_mirror)

## Design

The mirror takes the drain current of the input stage, I_B - i, in a PMOS diode of four units and delivers k(I_B - i) with k = 0.75 from three-unit copies. The x and y pairs each get one direct copy into the n side and one copy folded by an NMOS mirror out of the p side, so an event drives +k·i into xp and yp and -k·i into xn and yn. The diode's gate is held one NMOS Vgs below `drain` by the follower xsf, which leaves the common-gate device of the input stage about 0.4 V of Vds at 1.08 V. The capacitor xcb bypasses the follower at high frequency.

DC cancellation sinks and sources of the bias convention remove most of k·I_B at each node. They are sized to leave the static offsets that the shaper needs (y near -230 mV differential, x near 0).

The integrating nodes must see a high resistance, because the conductance at x adds to G_2 and moves the shaper's zero. Each node was loaded by about 14 kOhm in the first version. The second version raises this as follows:

- The NMOS fold and the NMOS cancellation sinks have cascodes. Their gate `vcn` sits one diode Vgs plus 10 uA times 20 kOhm above vss, which leaves the lower devices about 0.2 V of Vds. The diode half of each fold takes its gate above its own cascode, so both halves of a fold run at the same Vds.
- The PMOS input and copy units are 20u/1u instead of 10u/0.5u. The W/L and so Vsg and Vdsat are unchanged.
- The PMOS cancellation sources are 8u/2u units of 10 uA, mirrored from a local diode of two units fed by 20 uA from the nb_mir line. Their gate is filtered by 100 kOhm and 2.4 pF.

PMOS cascodes were left out. The n side of y rests 115 mV above vcm, and at ss_hot (vcm 0.71 V at 1.08 V) that leaves 0.26 V for the copy, whose Vdsat is 0.25 to 0.28 V.

## Sizing

| device | size | reason |
|---|---|---|
| input and copy units | 20u/1u, 4 fingers, 280 Ohm degeneration | 60 uA at gm/Id near 7, twice the output resistance of 0.5 um |
| fold, both halves | 36u/1u, 4 fingers, cascode of the same size | 1:1, about 190 uA |
| NMOS cancellation sinks | 16 and 17 fingers of 2u/1u, cascodes of 5 uA/um | offsets of x and y |
| PMOS cancellation sources | 14 units of 8u/2u on each of xp and yp | l = 2 um for output resistance |
| xcb | 1.1 pF | balances the regulation loop's margin with the sensor and with 100 pF; the mirror's transfer peaks 29% near 100 MHz |
| vcn reference | 10 uA, 20 kOhm, 2u/1u diode | about 0.2 V of Vds under the cascodes |

## Results

Schematic. Mirror figures come from `signoff sim benches/blocks/blocks.toml mirror_ac` (obl_bias, obl_rcg_stage and the sensor, with the four outputs held at vcm), channel figures from `benches/event.sp` and `benches/noise.sp` without mismatch samples, except where noted. They were taken with a 4.5 pF bypass xcb, before it was reduced to 1.1 pF (see doc/notes/channel.md).

| figure | bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| output resistance at xp (kOhm) | mirror | 89 | 104 | 52 | 104 |
| output resistance at xn (kOhm) | mirror | 62 | 70 | 27 | 77 |
| output resistance at yp (kOhm) | mirror | 85 | 102 | 50 | 101 |
| output resistance at yn (kOhm) | mirror | 61 | 69 | 27 | 76 |
| differential current gain at 1 kHz | mirror | 1.50 | | | |
| peaking of the transfer (%) | mirror | 6.9 | 5.5 | 4.8 | 9.3 |
| -3 dB bandwidth (MHz) | mirror | 100 | 88 | 86 | 116 |
| full-scale peak at the pins (mV) | event | 381 | 410 | 360 | 375 |
| peaking time (ns) | event | 21.7 | 25.7 | 24.8 | 18.6 |
| baseline of y (mV) | event | -231 | -156 | -221 | -221 |
| baseline of x (mV) | event | -5.5 | -1.6 | -37.8 | 7.5 |
| idle supply current (uA) | event | 2375 | 1454 | 2266 | 2535 |
| input noise at 10 MHz, 100 pF (pA/rtHz) | noise | 16.3 | | | |
| power (mW) | power | 2.85 | | | |

The first version measured 13 to 15 kOhm at every node at tt. With 20 mismatch samples at tt (`signoff sim signoff/obelune.toml event --corner tt`) the full-scale peak spans 359 to 392 mV, the baseline of y -325 to -146 mV (sigma 58 mV) and that of x -81 to 61 mV.

## Design failures and fixes

| failure | cause | fix |
|---|---|---|
| copies 13% below the input units with PMOS cascodes at 0.2 V of Vsd | the 0.5 um units have a Vdsat near 0.25 V, and a cascode does not fit under vdd - vcm at ss_hot | PMOS cascodes removed, units lengthened to 1 um |
| xp and yp at 65 kOhm with the NMOS fold cascoded | the PMOS cancellation sources of 1 um limit the node | sources of 2 um from a local diode |
| 45% peaking of the input loop after lengthening the units | the gate node grew fourfold while xcb stayed at 0.6 pF | xcb raised to 4.5 pF, later set to 1.1 pF for the regulation loop (doc/notes/channel.md) |

## Open points

- xn and yn stay near 62 kOhm at tt and 27 kOhm at ss_hot, where the 1 um PMOS copies run close to Vdsat. Only the x pair moves the zero, and the full-scale peak holds at every corner.
- The NMOS devices under the cascodes have 0.2 V of Vds against a Vdsat of 0.18 to 0.22 V, so at ss_hot they sit at the edge of saturation.
- The full-scale peak at tt is at the top of the 340 to 380 mV window.
- The mirror's noise was not reduced. Heavier degeneration of the units costs the headroom that the copies lack at ss_hot.
- The spread of the y baseline over mismatch (sigma 58 mV) is larger than the plan's ±25 mV and was not analysed.
- The baseline of y falls to -156 mV at ss_cold, where the bias lines carry about two thirds of their current.
