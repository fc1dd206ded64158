# Shaper and output buffer (obl_gm, obl_cmfb, obl_trimcap, obl_buffer, obl_biquad)

## Design

The shaper is a two-integrator gm-C loop on the node pairs x and y, built from one transconductor cell, obl_gm. A transconductance G is the current into each output node for a differential input voltage. The mirror puts +k·i into xp and yp and -k·i into xn and yn. With C_1 and C_2 the capacitance from each node of x and y to vss, g_x and g_y the conductance that the mirror and the transconductor outputs leave at each node, and G_q' = G_q + g_y/2,

    H(s) = (yp - yn) / i = k (C_1 s + 2 G_2 + g_x) / ((C_2 s / 2 + G_q')(C_1 s + g_x) + 2 G_2 G_f)

so the zero is tau_z = C_1 / (2 G_2 + g_x). The zero and the damping together set the tail, and 100 ns after the event the output may keep at most 3% of its peak.

| function | connection | instances | ldeg | tail per side (uA) |
|---|---|---|---|---|
| gm_f | y to x, inputs crossed | 3, nt = 10, 12 um of pair per tail finger | 51.7 um | 50 |
| gm_2 | x to y | 2, 3.75 um of pair per tail finger | 45.5 um | 30 |
| gm_q | y to y, inputs crossed | 1, nt = 14 | 60 um | 70 |

A fit of the small-signal transfer from the mirror's injection to y (channel operating point, code 3, schematic) gives G_f = 210 uS and G_q' = 88 uS at tt, g_x/(2 G_2) of 0.14 (ff_cold) to 0.25 (ss_hot_bcs), and a damping factor of 0.61 (ff_cold) to 0.79 (ss_hot_bcs). At the chosen codes tau_z is 37 to 41 ns, below 45 ns. The poles are placed a little underdamped to match, because a slightly low zero and a slightly low damping leave tails of opposite sign at 100 ns.

G_2 is two full units, not one unit with a short resistor, so that it follows G_f over the corners and the zero follows the trimmed peaking time. C_1 is sized for the lossy integrator, with g_x included. gm_q has its own larger tails because the damping current at the peak of a full-scale event exceeded a 30 uA tail at ss_cold, where the bias lines carry about 60% of their current.

Every unit's tails hang on a local line of the pair. obl_cmfb copies its input line (nb_gm for x, nb_cm for y) through a PMOS mirror into a diode of 16u/2u fingers at 5 uA each, which keeps the tails' Vdsat near 0.14 V where the 2u/1u fingers of the bias convention need 0.18 to 0.24 V. obl_buffer does the same for its sinks with 8u/1u fingers. The PMOS loads are fingers of the CMFB diode at 10 uA each, nt/2 fingers a side, so every load carries its own tail.

Each pair has one obl_cmfb with two sense pairs against vcm, 20 uA tails and a diode on `cmc` that the loads copy. The inner halves, on vcm, drain into the diode and form the fast path. The outer halves, on the nodes, drain into `cs` against a PMOS source of their sum at balance, so `cs` integrates the common-mode error on 4.9 pF. A pair with split 15 uA tails and 10 kOhm between its sources compares `cs` with vcm and steers up to 30 uA more into the diode. This slow path meets the fast one near 2 MHz and carries the DC gain, so the fast path needs only 2.1 kOhm a side, for its range at full-scale swings. vcm is 0.52·vdd from a divider in obl_bias. The y loop settles on vcm. The x loop's inner halves are 34 um wide against 24 um outside, so x settles about 20 mV above vcm, which leaves gm_f's device on the high side of y and the mirror's cascode on xn their Vds. gm_2's pair has 3.75 um per tail finger and gm_f's 12 um, against 15 um in gm_q, so that their higher Vgs covers the y offset at ff, 85 C and 1.08 V. The loads on y are 1 um long for output resistance, and those on x stay at 0.5 um for a fast `cmcx`.

obl_trimcap places a fixed cap_cmim and switched units of weight 1, 2 and w2 from each node to vss. With w2 = 3.5 the step from code 3 to code 4, where most corners land, is about half a unit. The level sets cunit = 3.2 pF and cfixed = 0.92 pF on x, 0.443 pF and 0.193 pF on y. The nodes' own capacitance (transconductor drains and gates, followers, mirror outputs) is about 3 pF on x (fits of the small-signal transfer at codes 0, 3 and 7), so code 0 keeps about 30% of the capacitance of code 3.

obl_buffer holds two NMOS followers (160u/1u, body on vss) with 100 uA sinks. Less sink current slewed the falling output at ss_cold and code 0, which lengthened the short code and cut the trim span there below 35%.

## Sizing

| device | size | reason |
|---|---|---|
| pair, obl_gm | 15 um a tail finger (gm_f 12 um, gm_2 3.75 um), l = 0.5 um | weak inversion, Vgs low enough for the tail under the low side of y and high enough for the device whose gate sits above its drain |
| degeneration, obl_gm | rppd 1u × ldeg | sets G with the pair's 2/gm |
| tails, obl_gm | nt fingers of 16u/2u, 5 uA each | Vdsat near 0.14 V, 2 um against the drain dependence of weak inversion |
| loads, obl_gm | nt/2 fingers of 8·lload/lload | 10 uA a finger, matched to the CMFB diode, a low Vsg keeps `cmc` high |
| tail line, obl_cmfb | 2u/1u copy, 4u/1u PMOS mirror, 2 × 16u/2u diode | 10 uA at the tails' density |
| sense pairs, obl_cmfb | 24u/1u in four fingers (x inner halves 34u), 20 uA tails, 2.1 kOhm (x 3.1 kOhm) | low Vgs for the tails under the low side of y; the x loop's wider inner halves need more resistance for its margin |
| CMFB diode | 2 fingers of 13.75·lload/lload | 10 uA in each load finger with the slow path at half its range, so `cs` rests near vcm |
| slow path, obl_cmfb | 4.9 pF on `cs`, 16u/1u pair, 2 × 15 uA, 10 kOhm | meets the fast path near 2 MHz, 30 uA of range |
| switches, obl_trimcap | 5u/0.13u a unit | on-resistance puts a unit's corner above 300 MHz |
| followers, obl_buffer | 160u/1u | weak inversion keeps the output above the sink's Vdsat |
| sinks, obl_buffer | 20 fingers of 8u/1u | 100 uA, slew of 2 pF at ss_cold |

The cancellation in obl_mirror leaves y at -174 mV and x at +30 mV at tt (operating point with the sensor attached, schematic), so the outputs idle near -150 mV. vcm is about 0.56 V at tt (xr30 of obl_bias, 14 kOhm).

## Results

Figures from the `signoff run signoff/obelune.toml` of `.ci/run` on the present cells (obl_rcg, obl_regamp and obl_mirror extracted, the shaper and buffer as schematic), at the locked corners and ss_hot_bcs, and ff_hot_low (ff_cold at 85 C and 1.08 V) where a row has `at`. Trim figures come from the trim bench at the chosen code, loop figures from the stability bench (|T| at 1 kHz as the DC gain), margins from the headroom bench. These figures predate the changes of the sections on headroom, linearity and the trim choice below, whose own figures replace them.

| figure | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | ff_hot_low |
|---|---|---|---|---|---|---|
| chosen code, peaking time (ns) | 3, 20.8 | 2, 21.3 | 2, 21.3 | 4, 19.2 | 4, 20.0 | 4, 19.7 |
| tail at 100 ns, chosen code (%) | -2.0 | -1.4 | 0.8 | 0.8 | 1.0 | |
| full scale at the chosen code (mV) | 361 | 440 | 393 | 334 | 316 | 301.4 |
| trim span down, up (%) | 40.2, 43.7 | 37.3, 43.3 | 39.1, 40.0 | 41.0, 45.0 | 36.2, 41.9 | |
| common-mode loops' DC gain, least | 54 | 66 | 38 | 68 | 28 | |
| common-mode loops' margin, worst at codes 0 and 7 (deg) | 64.4 | 67.0 | 69.7 | 59.2 | 68.0 | |
| common-mode error, largest of x and y (mV) | 28 | 16 | 32 | 26 | 33 | |
| lowest Vds - Vdsat of a tail or sink (mV) | 48.8 | 21.0 | 37.8 | 58.3 | 24.2 | 34.5 |
| INL, 0.25 to 4 pC (% of 300 mV) | | 0.94 | | | | 0.21 |

The lowest margin at ss_cold is the mirror's fold under `vcn`, and at ss_hot_bcs gm_q's tail under the low side of y. An operating point of the channel (scratch deck, schematic) put 8 to 21 uA of the slow path's 30 uA into the diode over the locked corners, ss_hot_bcs and ff_hot_low, with x 10 to 30 mV below vcm and y within 20 mV of it.

Channel figures at code 3 (event bench): full scale 362, 409, 369, 342 and 324 mV and baseline -144, -140, -173, -122 and -194 mV at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs. With 20 mismatch samples at tt the full scale spans 356 to 371 mV and the baseline -164 to -130 mV (sigma 10.3 mV). The channel draws 3.60 mW at tt (power bench).

## Design failures and fixes

Figures in this table come from single-bench runs (`signoff sim`) and scratch operating points, with the front end extracted and the shaper as schematic, unless the row names another run.

| failure | cause | fix |
|---|---|---|
| tails under the low side of y 26 to 108 mV in triode, buffer sink 26 to 118 mV | 2u/1u tail fingers need 0.18 to 0.24 V of Vdsat, y rests 90 to 150 mV below its common mode, and vcm reached 0.76 V at ss_hot_bcs | tails and sinks on local lines at a quarter of the density, wider pairs and followers, vcm lowered by 0.1 V, y reference raised about 40 mV by the sense resistors |
| PMOS loads and copies on yn at the edge of saturation at ss_hot_bcs | high y common mode at 1.08 V | lower vcm, a y baseline near -180 mV instead of -230 mV |
| CMFB DC gain 3.5 (y) and 10 (x) at tt, common mode 40 to 100 mV low | 20 kOhm sense degeneration, ref devices in triode under a high vcm, weak-inversion tails carrying 12% more at their larger Vds | 20 uA sense tails with 2 to 6 kOhm, a two-finger diode, 2 um tails, lower vcm |
| CMFB margin 40 to 48 deg with 1 um loads on both pairs | `cmc` pole four times lower | 1 um loads on y only |
| tail at 100 ns 6 to 11% | g_x adds to 2 G_2, and losses at y overdamp the poles at the hot corners | C_1 sized for the lossy integrator, G_2 in two units, gm_q weaker |
| trim moved tau_z by 25% a code | the peaking time grows with about the square root of the capacitance while tau_z follows C_1 | fixed part near a third of code 3, bit 2 at 3.5 units |
| INL 1.35% at ss_cold | one gm_q unit with 18 uA tails at ss_cold carried the damping current of the full-scale peak | gm_q with 50 uA tails |
| trim span down 28 to 33% at ss_cold | 60 uA sinks slewed the falling output at code 0 | 100 uA sinks |
| neutralization capacitors across the pairs lowered the damping at code 0 | the excess phase at the short codes does not come from the pairs' overlap | not used |
| y common-mode loop's DC gain 3.5 to 10 over the corners, x loop's error 61 mV at ss_hot_bcs (signoff run) | a one-pole loop trades DC gain for margin, and the node resistance at yn falls fourfold when hot, where the mirror's PMOS copy nears Vdsat | slow integrating path in obl_cmfb, which carries the DC gain below 2 MHz |
| with the accurate loop, yn's copy 14 mV from triode and the loop's range exhausted at ss_hot_bcs | vcm, an NMOS diode plus 10 uA in 14 kOhm, rose by 100 mV from tt to ss_hot_bcs | vcm from a divider of vdd, which follows the PMOS limit |
| vcm from two stacked weak-inversion diodes left yp's cascode 104 mV in triode at ff, 85 C, 1.08 V | the stack fell by 130 mV from tt to that corner, while the fold's `vcn` rises there | divider of vdd |
| slow path stuck at a rail at ff_cold (y 0.2 V high) and at ss_hot_bcs | one NMOS device on `cs` set the extra current through its threshold, which the narrow range of `cs` could not cover | a pair that compares `cs` with vcm |
| common modes 10 to 27 mV below their aim at the hot corners | the slow path's source matched the tails' diode, while the tails carry 2 to 7% more at their larger Vds | source 6% above two units of the diode |
| x loop's CMFB margin 55.5 deg at ff_cold, code 0, after the headroom and linearity changes (stability bench, schematic) | 34 um inner halves and W/L 8 loads raised the fast path's gm and crossover | x loop's sense resistors at 3.1 kOhm, 57.5 deg |
| CMFB margin 56.8 deg at ff_cold with 0.8 kOhm in the sense pairs | the fast path's crossover rose with the sense pairs' gm | 2.1 kOhm, 59.2 deg |
| CMFB tails 2 mV below Vdsat at ss_hot_bcs | 8u sense devices, and offsets made by unequal resistors with a DC drop | wider sense devices (24u), offsets by the inner halves' width |
| full scale 283 mV at ff, 85 C, 1.08 V at the chosen code (trim bench) | gm_2's pair, gates on x and drains on y, near triode under the low side of y | x 10 to 30 mV below vcm, gm_2's pair at 7.5 um a tail finger |
| full scale 450.0 mV at ss_cold after that fix | the gain's spread over the corners is 1.47 against the window's 1.5 | gm_q's rppd 49.2 um, 2.5% more damping |
| idle headroom -54 to -15 mV at ss_hot_bcs and ff, 85 C once the pairs, sense halves, slow pairs and the mirror's cascodes were read (headroom bench, schematic) | yn rests 100 to 115 mV above the common mode, `cmc` a strong-inversion PMOS Vsg below vdd, `cs` 80 mV below vcm at 1.32 V, and xcxnc needed more than xn offers | PMOS loads and diode at W/L 8, diode sized for the slow path's half range, narrower gm_f and gm_2 pairs, x 20 mV above vcm, xcxnc at 0.5 um with vcs 14.4 kOhm above vcn |
| INL 1.29% at ss_cold over 18 charges from 0.05 to 4 pC, 0.93% on the seven of the earlier bench (linearity bench, schematic) | gm_f and gm_q run out of range near the full-scale peak, so the output bends upwards over the whole range, which seven charges sample only at its flat points | gm_f with 50 uA tails and 51.7 um, gm_q with 70 uA tails and 60 um, 0.92% |
| the trim search could take a code whose tail leaves 3% (+5.1% at tt, 85 C, 1.08 V, extracted front end) | the tail changes by 5 to 9% a code and the search looked at the peaking time alone | the search scores peaking time and tail together |

## Later change: gm_f tails

With the linearity figure divided by the specification's 300 mV and measured at the chosen code (code 2 at ss_cold), the first `signoff run` on these cells gave 1.03% at ss_cold and a full scale of 450.3 mV at the chosen code there. The output grew faster than the charge above 3 pC, because y swings about 0.53 V at ss_cold and each gm_f unit's 30 uA tails, about 18 uA there, ran out before the peak. gm_f then had tails of 40 uA (nt = 8), which gave 0.80%. After the common-mode loops' change the same bench gave 1.03% again (linearity bench, ss_cold, schematic shaper), with the output 3 mV above the line at 4 pC. gm_f now has tails of 45 uA (nt = 9) with 51 um of rppd, which keeps its G, and gm_q has 49.2 um, which together give 0.94% (same bench). Ten fingers would give more margin on linearity but less on the full scale at ff, 85 C and 1.08 V.

## Headroom over every device in the signal and loop paths

The headroom bench first read only tails, sinks and the mirror's folds. It now also reads every transconductor's input pair, the CMFB's sense halves (inner and outer) and slow pairs, and the mirror's cancellation and fold output cascodes, 56 devices in all. The diode halves' cascodes of the folds run in triode by design and stay out. With the cells as they were, the longer list gave these least margins (`signoff sim signoff/obelune.toml headroom --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs -j 2 --samples 0 --schematic`, and ff_cold with `--at temp=85 --at vdd=1.08 --at vddd=1.08` or 1.32 V, at 7f578f2 with the new list, schematic throughout):

| corner | least margin (mV) and device |
|---|---|
| ss_hot_bcs | -43.5, y loop's inner half on the yn side (xcmy.xsn2); -24.5, x cancellation cascode (xcxnc) |
| ff, 85 C, 1.08 V | -54.0, xcxnc; -32.2, xcmy.xsn2; -30.3, gm_f's device with its gate on yn (xm1) |
| ff, 85 C, 1.32 V | -37.6, y loop's outer half on yn (xcmy.xsn1); -14.9, gm_f's xm1 |
| tt, ss_cold, ff_cold | 48.8, 21.0, 45.0 |

Each failing device has its gate on the high side of y or its drain on `cmc`. The y pair rests 200 to 230 mV apart when hot, so yn sits 100 to 115 mV above the common mode and lifts the sources of every pair whose gate is on it, while `cmc` sits a PMOS Vsg of 0.62 to 0.69 V below vdd. The steps, each checked on the same runs:

| step | change | result |
|---|---|---|
| 1 | PMOS loads and the CMFB diode from W/L 4 to 6 and then 8 a finger | `cmc` about 70 mV higher at 1.08 V, every inner half above 15 mV at W/L 8 |
| 2 | CMFB diode 10% above the loads' ratio | the slow pair carries half its range at balance, so `cs` rests near vcm and no longer 80 mV below it at ff, 85 C, 1.32 V, where the outer half on yn needs it |
| 3 | gm_2's pair at 3.75 um a tail finger, x loop's inner halves at 24 um (x on vcm) | gm_f's xm1 -3 mV at ff, 85 C, 1.08 V; gm_2's device on xn 41 mV |
| 4 | gm_f's pair at 12 um a tail finger, x loop's inner halves at 28 um | gm_f's xm1 19 mV; xcxnc still -30 mV |
| 5 | xcxnc at 0.5 um (from 1 um), vcs 14.4 kOhm above vcn (from 18 kOhm) | xcxnc 18 mV at ff, 85 C, 1.08 V; x cancellation sinks keep 46 mV at ss_cold |
| 6 | x loop's inner halves at 34 um, x about 20 mV above vcm | every device at 21 mV or more at every corner and both crossings |

The sum of the Vds of gm_f's device on yn and gm_2's device on xn is the y offset plus their two gate voltages, so at ff, 85 C and 1.08 V it lacked about 30 mV for both to keep 20 mV. Only a higher Vgs in the pairs closes that, so the x common mode alone could not. The cancellation cascode on xn needs its own change, because at ss_hot_bcs its sink and itself needed 523 mV of the 508 mV at xn with the 1 um device.

Final figures of the headroom bench (a75bc2c, same commands, schematic, the mirror as well since its cell changed): least margin 49.4 mV at tt (fold, mirror), 21.4 at ss_cold (fold), 34.4 at ss_hot (y cancellation sink), 58.7 at ff_cold, 21.4 at ss_hot_bcs (y cancellation sink), 23.8 at ff, 85 C, 1.08 V (gm_f's xm1) and 21.5 at ff, 85 C, 1.32 V (xcmy.xsn1). The input sink's margins are unchanged (100.8 mV at ss_hot_bcs, 20.7 and 25.3 mV at ff, 85 C). The wider loads and inner halves raised the x loop's fast-path crossover, and its margin at code 0 and ff_cold fell from 58.3 to 55.5 deg once gm_f and gm_q had their new tails. The x loop's sense resistors at 3.1 kOhm (12 um) bring it back to 57.5 deg. The stability bench at a75bc2c (`signoff sim signoff/obelune.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs -j 2 --samples 0 --schematic`) gives a worst CMFB margin of 61.0, 62.1, 65.0, 57.5 and 62.3 deg, a least CM loop gain of 52, 61, 37, 64 and 31 and a largest common-mode error of 21.7, 27.4, 24.5, 17.8 and 26.2 mV at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs. The power bench gives 3.70 mW at tt (c11a30f, schematic, a copy of the power bench with the trim pins on the digital supply), against 3.60 mW before, from the 70 uA of extra tail current in gm_f and gm_q.

## Linearity on a fine grid

The linearity bench now fires 18 events at 0.05, 0.1, 0.25 and then every 0.25 pC to 4 pC, 500 ns apart in one transient of 9.2 us, at the code that its own trim search chooses. Its post repeats the search on the search waveforms with the trim post's rule and fails when the deck chose another code. One corner takes about 90 s.

With the headroom changes above and the earlier gm_f and gm_q, the fine grid gave 1.29% of 300 mV at ss_cold (full scale 445 mV, code 2, `signoff sim signoff/obelune.toml linearity --corner ss_cold --samples 0 --schematic`), against 0.93% from the seven charges of the same run. The output and y both bend upwards by the same share (0.79% of y's own swing), and the charge into `in` stays within 0.5% of proportional, so the bend comes from the shaper's feedback transconductors running out of range at the peak, not from the input stage or the buffer. Attempts, each at ss_cold with ff, 85 C, 1.08 V from the trim bench (scratch copies of the level, schematic):

| gm_f (nt, rppd) | gm_q (nt, rppd) | INL at ss_cold (%) | full scale at ss_cold (mV) | full scale at ff, 85 C, 1.08 V (mV) |
|---|---|---|---|---|
| 9, 51 um | 10, 49.2 um | 1.29 | 445 | 306.8 |
| 10, 51 um | 10, 49.2 um | 1.24 | 439 | |
| 9, 51 um | 12, 49.2 um | 1.13 | 432 | |
| 10, 51 um | 12, 49.2 um | 1.09 | 427 | |
| 9, 51 um | 14, 49.2 um | 1.05 | 421 | |
| 11, 52.4 um | 14, 51 um | 0.98 | 417 | 278.6 (code 5) |
| 11, 52.4 um | 14, 54 um | 0.96 | 423 | 293.9 |
| 11, 52.4 um | 14, 60 um | 0.90 | 433 | 301.5 |
| 9, 51 um | 14, 64 um | 0.91 | 449.5 | 311.2 |
| 9, 51 um | 14, 61 um | 0.95 | 445 | 307.8 |
| 10, 51.7 um | 14, 62 um | 0.90 | 441 | 306.4 |
| 10, 51.7 um | 14, 58 um | 0.95 | 435 | 301.6 |
| 10, 51.7 um | 14, 60 um | 0.92 | 438 | 304.0 |

More tail current in gm_q helps most, and less damping (more rppd) both raises the gain and straightens the curve, but turns the tail at tt more negative (-2.37% at 62 um, -1.80% at 58 um, against -1.20% before). gm_f now has 50 uA tails with 51.7 um and gm_q 70 uA tails with 60 um, which adds 70 uA of tail current at tt. The final bench gives 0.92% at ss_cold (full scale 438 mV, code 2) and 0.13% at ff, 85 C, 1.08 V (305 mV, code 4), from `signoff sim signoff/obelune.toml linearity --corner ss_cold,ff_cold -j 2 --samples 0 --schematic` at a75bc2c. At code 3 the event bench (a copy with the trim pins on the digital supply, c11a30f, schematic) gives a full scale of 362, 408, 370, 343 and 324 mV and a baseline of -145, -142, -172, -124 and -192 mV at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs.

## Trim choice on peaking time and tail

The tail 100 ns after the event changes by 5 to 9% of the peak from one code to the next, because the zero moves with C_1 while the sensor's pole stays. A corner between two codes could therefore take a code whose peaking time is nearest 20 ns but whose tail leaves the 3% window (code 2 at tt, 85 C and 1.08 V on the extracted front end, with +5.1%). The trim search now scores each code by the larger of |tp - 20 ns| / 2 ns and |tail| / 3%, and takes the least score, the lower code on a tie. The same rule runs in the linearity deck's search, and the linearity post checks that both agree.

Trim bench at the present cells (`signoff sim signoff/obelune.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs -j 2 --samples 0 --schematic`, which also runs each corner at 85 C and 1.08 V):

| corner | code | tp (ns) | tail (%) | full scale (mV) | tails of codes 0 to 7 (%) |
|---|---|---|---|---|---|
| tt | 3 | 20.86 | -2.09 | 361.5 | 7.70, 6.85, 4.97, -2.09, -5.02, -7.46, -5.78, -1.44 |
| ss_cold | 2 | 21.02 | -1.44 | 437.3 | 7.52, 7.10, -1.44, -8.79, -9.34, -5.51, 1.87, 10.47 |
| ss_hot | 2 | 21.15 | 0.76 | 393.2 | 8.38, 7.62, 0.76, -4.66, -4.95, -1.54, 4.87, 12.43 |
| ff_cold | 4 | 19.33 | 0.80 | 335.7 | 7.37, 6.62, 6.52, 3.65, 0.80, -4.88, -8.24, -8.77 |
| ss_hot_bcs | 4 | 20.04 | 0.78 | 316.5 | 8.12, 7.41, 6.88, 3.16, 0.78, -2.86, -4.05, -2.93 |
| tt, 85 C, 1.08 V | 3 | 21.27 | -0.79 | 340.7 | 8.46, 7.75, 5.14, -0.79, -2.89, -4.00, -1.70, 2.76 |
| ff, 85 C, 1.08 V | 4 | 19.78 | 1.82 | 304.1 | 8.57, 7.92, 7.37, 4.03, 1.82, -1.71, -3.05, -2.26 |

Trim spans are 38.0 to 43.1% down and 40.1 to 44.4% up. On these schematic runs the rule takes the code nearest 20 ns at every corner, so it changes no choice there. Over the 20 mismatch samples at tt (`signoff sim signoff/obelune.toml trim --corner tt -j 2 --schematic`, at a75bc2c) every sample chooses code 3, with a peaking time of 20.55 to 21.04 ns, a full scale of 354.7 to 368.3 mV and a tail of -2.66 to -1.34%.

## Open points

The full scale after trim spans 304 to 437 mV over the corners and ff_hot_low, near both limits of 300 and 450 mV (trim bench, schematic). The degeneration resistance gives ±10%, and the rest comes from 2/gm of the weak-inversion pairs, which grows at ss_cold where the lines carry about 60% of their current.

The tail at 100 ns is within 3% at every chosen code, and the trim search now weighs it. The tail at tt is -2.09%, and -2.66% at the worst of 20 mismatch samples, which no row holds.

Every figure above is from the schematic, the mirror included, because obl_mirror changed and its drawn layout no longer matches. The extracted front end adds capacitance at `drain` and lengthens the peaking time by about 0.3 ns.

Not run: a common-mode current step, a power-up with `cs` forced to a rail, supply rejection, and the slow path's range over mismatch samples.
