# Input stage (obl_rcg, obl_regamp)

## Design

The SiPM current enters `in`, the source of the common-gate device xcg. The sink xsink pulls I_B = 250 uA from `in`, so xcg passes I_B - i to `drain`. The regulation amplifier senses `in` and drives the gate of xcg, which divides the input impedance by the amplifier's gain.

The amplifier is a common-source NMOS xamp with the PMOS load xload. The load's gate is biased from pb_amp through the 100 kOhm resistor xrb and also takes the input signal through the 6.7 pF capacitor xcac. The load therefore works as a second input device in current reuse, adding its transconductance to that of xamp instead of adding its noise. xrb also keeps the noise of the pb_amp line filter out of the amplifier, which alone made about 10 pA/rtHz at 10 MHz in the plain version. Below about 250 kHz only xamp amplifies, which is of no consequence for the input impedance.

| device | size | current (tt) | reason |
|---|---|---|---|
| xcg | 260u/0.25u, 26 fingers | 239 uA | weak inversion, gm near 5.8 mS, medium length for a low threshold and a small gate load |
| xsink | 50u/1u, 25 fingers | 239 uA | 25 units of the nb_in line |
| xrf, xcf | 50 kOhm, 8 pF | | sink gate filter near 400 kHz |
| xamp | 162u/0.5u, 12 fingers | 470 uA | weak inversion, its Vgs places `in` near 0.31 V, short for a small output capacitance |
| xload | 176u/1u, 44 fingers | 470 uA | 44 units of the pb_amp line |
| xrb, xcac | 100 kOhm, 6.7 pF | | bias isolation and input coupling of the load |
| xrz, xcc | 1.47 kOhm, 3.9 pF | | lag-lead compensation, zero near 28 MHz |

The stage `levels/obl_rcg_stage.sp` joins the two leaves with estimated wire loads of 100 fF on `in` and 40 fF on `gate`.

### Compensation

With a plain 100 pF source the input node is the dominant pole of the loop (near 9 MHz). With the sensor attached, the pixels look like 490 Ohm above a few MHz and the input node carries only Cs plus the stage's own capacitance, about 12 pF. Its pole then lies near 100 MHz, and an uncompensated amplifier with a gain near 30 crossed over at 245 MHz with 34 deg of phase margin.

The series network xrz and xcc at the amplifier output lowers the amplifier's gain above its zero (about 28 MHz) to a value set by xrz, while the gain at low frequency stays near 30. The loop then crosses over near 300 MHz with the sensor and 60 MHz with 100 pF, with about 60 deg in both cases at tt. The value of xrz trades the phase margin with the sensor against the input impedance at 30 MHz, and xcc keeps the zero below the 100 pF crossover.

### Gate filter

The sink's noise current goes straight to the output, so its gate line is filtered again inside obl_rcg. The filter's own resistor noise at 10 MHz falls with a longer time constant, but the channel's event testbench fires 3 us after the supply ramp ends. A 50 kOhm and 8 pF filter (0.4 us) was chosen. It adds about 2.4 pA/rtHz, where 200 kOhm and 10 pF would have added 1 pA/rtHz and settled in 10 us.

## Operating point

The tables below were taken with the first sizes of the amplifier (xamp 160u/1u, xload 35 units, xrz 1.7 kOhm, xcc 7.4 pF) and the first cut of the mirror. The section on the input impedance at 30 MHz gives the present figures.

Schematic, from `benches/blocks/dev_frontend_zin.sp`. The margins are Vds less the model's Vdsat.

| corner | in (mV) | sink (uA) | amplifier (uA) | load Vsd (mV) | load margin (mV) | CG Vds (mV) | sink margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 299 | 239 | 372 | 583 | 351 | 584 | 114 |
| ss_cold | 332 | 158 | 233 | 346 | 167 | 459 | 189 |
| ss_hot | 310 | 240 | 351 | 432 | 175 | 406 | 93 |
| ff_cold | 284 | 246 | 408 | 738 | 524 | 761 | 123 |
| ff, 85 C, 1.32 V | 274 | 362 | 576 | 813 | 515 | 694 | 29 |
| ff, 85 C, 1.08 V | 261 | 332 | 505 | 578 | 294 | 454 | 23 |

The currents follow obl_bias, whose lines give 63% of their typical current at ss_cold and up to 145% at ff and 85 C. The sink stays in saturation at every point above.

## Results

All figures are from the schematic, with obl_bias making the bias lines and obl_mirror loading `drain` (its x and y outputs held at 0.65 V). Each row was run with `signoff sim benches/blocks/blocks.toml frontend_BENCH --corner CORNER`, with the first cut of obl_mirror. The channel's own figures are in the README.

| figure | bench | tt | ss_cold | ss_hot | ff_cold | target |
|---|---|---|---|---|---|---|
| largest Zin, 1 kHz to 30 MHz (Ohm) | zin | 20.1 | 26.0 | 27.9 | 14.6 | 30 |
| Zin at 1 kHz (Ohm) | zin | 6.7 | 7.8 | 9.7 | 5.0 | |
| phase margin, sensor (deg) | stability | 62.5 | 65.0 | 67.4 | 59.1 | 55 |
| phase margin, 100 pF (deg) | stability | 62.7 | 65.0 | 67.6 | 58.2 | 55 |
| crossover, sensor (MHz) | stability | 250 | 208 | 202 | 308 | |
| crossover, 100 pF (MHz) | stability | 60 | 49 | 46 | 78 | |
| input noise at 10 MHz, 100 pF (pA/rtHz) | noise | 11.8 | 10.9 | 13.3 | 10.7 | 12 at tt, 14 at ss_hot |
| input noise at 10 MHz, sensor (pA/rtHz) | noise | 7.4 | 6.4 | 7.6 | 7.3 | |
| share of obl_regamp (pA/rtHz) | noise | 9.9 | 9.5 | 11.7 | 8.4 | |
| share of sink and its filter (pA/rtHz) | noise | 6.3 | 5.3 | 6.2 | 6.5 | |

At tt, xamp gives 6.7 pA/rtHz, xload 6.6 and xcg 0.6. The rppd resistors appear among the contributors, so the kit's resistor makes thermal noise in `.noise`.

Crossing runs, schematic, with `--at`:

| run | Zin max (Ohm) | phase margin, sensor and 100 pF (deg) |
|---|---|---|
| ff_cold at 85 C | 16.2 | 60.6, 61.4 |
| ff_cold at 85 C and 1.08 V | 20.2 | 65.5, 64.2 |
| ss_cold at 1.32 V | | 59.7, 60.5 |

A one-off transient of the zin deck with a full-scale 4 pC event fired 20 us after power-up (not kept as a testbench) gave a peak pin current of 95 uA at tt and 89 uA at ss_cold, a rise of `in` of 3.3 mV and 4.0 mV, and 99.9% of the charge at `drain` within 400 ns.

## Testbenches

| deck | what it does |
|---|---|
| `benches/blocks/dev_frontend_zin.sp` | operating point and headroom, then `.ac` of v(in)/i(pin) with all 3600 pixels attached |
| `benches/blocks/dev_frontend_stability.sp` | loop gain by Middlebrook's double injection between the leaves, with the sensor (noisy resistors) and with 100 pF, in one run |
| `benches/blocks/dev_frontend_noise.sp` | `.noise` at 10 MHz of the current through a noiseless 1 Ohm resistor in the drain branch, referred to a test current at `in`, with 100 pF and with the sensor's resistors noiseless |

Every deck prints its bias figures and replaces its result by a failing value when the bias is off or a crossing is not found.

The stability testbench opens the loop with two elements, vbreak between the amplifier output and the gate and ibreak into the amplifier output. To use it on the whole channel, the subcircuit frontend_open keeps these two elements and the `.control` block, and the mirror's fixed x and y voltages are replaced by obl_biquad and obl_buffer.

## Design failures

| failing case | cause | fix |
|---|---|---|
| phase margin 34 deg with the sensor, uncompensated | amplifier gain near 30 while the input node carries only 12 pF | lag-lead network xrz, xcc at the amplifier output |
| noise 16 pA/rtHz at tt with a plain PMOS load | load noise, and the pb_amp line filter resistor passing its noise at 10 MHz | current reuse, load gate coupled to `in` and isolated from pb_amp by xrb |
| CG device off at ss and 1.08 V with the plain diode load on `drain` | a PMOS diode without level shift puts `drain` at 0.24 V, below `in` | testbenches load `drain` with obl_mirror, whose input has the level shift |
| sink out of saturation at ff and 85 C, `in` at 182 mV against a Vdsat of 215 mV (xamp at 320u) | xamp's Vgs falls with temperature and process | xamp narrowed to 160u so `in` sits near 0.30 V, xrz raised from 1.4 to 1.7 kOhm to restore Zin |
| a 10 mV, 10 ns step on vdd moved the output by 25.6 mV at tt, `in` by 2.7 mV | the load's source was on vdd while its gate followed `in` through xcac, so 83% of the step reached its Vsg | the load's source moved to a node held by a MOS capacitor and fed by a current source from vdd (section on supply rejection) |
| `in` still 2 mV from its settled value 15 us after power-up, power bench unsettled | 55 pF on pb_amp behind the bias's 50 kOhm filter | the filter resistor lowered to 20 kOhm |

## Open points

- The obl_bias lines settle slowly. At tt, nb_in is still 8 mV low 3 us after a 1 us supply ramp, so the sink carries 204 uA at 4 us and 234 uA at 6 us.
- At ss_cold the sink carries only 158 uA because the bias lines do, which leaves about 70 uA in xcg at the peak of a full-scale event.
- The noise at tt (11.8 pA/rtHz) is close to the 12 pA/rtHz aim for the stage.
- Mismatch was not run.

## Input impedance at 30 MHz

The largest Zin over 1 kHz to 30 MHz sits at 30 MHz and is worst at ss_hot. There the amplifier gain has fallen to about 8, and `drain` swings about 47 times as much as `in`, because the mirror's input looks like 1.5 kOhm at that frequency. The common-gate device has an output conductance of 0.34 mS against a gm of 5.1 mS, so the drain swing feeds back through it and raises Zin by a factor near 1.5. With `drain` held by a large capacitor in a probe run, Zin at 30 MHz fell from 31.2 to 20.2 Ohm. A cascode would remove this, but obl_rcg has no supply or bias for its gate, and `drain` is only 0.42 V above `in` at ss_hot, so the gain of the amplifier at 30 MHz was raised instead.

The sizes that hold now:

| device | size | current (tt) | reason |
|---|---|---|---|
| xamp | 162u/0.5u, 12 fingers | 467 uA | gm near 7.4 mS, a short device keeps the output's junction and overlap small |
| xload | 176u/1u, 44 fingers | 467 uA | 44 units of the pb_amp line |
| xrb, xcac | 100 kOhm, 6.7 pF | | corner near 200 kHz |
| xrz, xcc | 1.47 kOhm, 3.9 pF | | zero near 28 MHz |

The short input device gives the most. At the same current and gain, its smaller drain junction and overlap raise the output pole, which is where the phase margin with the sensor is lost. The amplifier current was raised by a quarter, as far as the 4 mA supply window of the headroom testbench at ff, 85 C and 1.32 V allows. The compensation zero was moved up from 13 MHz to 28 MHz, which trades phase margin with 100 pF for gain at 30 MHz.

### Attempts

All figures are from the schematic of the whole channel, run one corner at a time with `signoff sim` and the zin, stability, noise, headroom, power and event testbenches of the channel configuration. Zin is the largest value up to 30 MHz, and the phase margins are given with the sensor and then with 100 pF. Each attempt builds on the one above unless it says otherwise.

| attempt | Zin tt, ss_cold, ss_hot, ff_cold (Ohm) | margin, sensor (deg) | margin, 100 pF (deg) | outcome |
|---|---|---|---|---|
| starting point, xamp 160u/1u, 35 load units, 1.7 kOhm, 7.4 pF | 21.5, 28.2, 31.7, 15.0 | 62.0, 65.2, 67.7, 57.5 | 62.8, 64.2, 67.4, 58.9 | |
| xcg length 0.25u to 0.5u | 23.2, 29.7, 33.8, 16.2 | 59.7, 62.7, 65.2, 55.1 | 59.5, 61.2, 64.0, 55.6 | output conductance only fell to 0.24 mS and gm fell, rejected |
| from the start, 1.5 times the amplifier current (xamp 240u/1u, 52 units, 1.13 kOhm, 11.1 pF, 8.1 pF coupling) | 21.1, 27.7, 31.2, 14.8 | 63.2, 66.7, 69.2, 58.5 | 69.4, 70.3, 72.7, 66.5 | margin with 100 pF gained, Zin hardly moved |
| xcc 7.4 pF | 20.2, 27.0, 30.4, 13.8 | 63.0, 66.5, 69.0, 58.3 | 65.1, 65.7, 67.9, 62.6 | |
| xcc 4.5 pF | 18.2, 25.0, 28.3, 12.0 | 62.6, 66.0, 68.6, 58.0 | 58.4, 58.6, 60.7, 56.4 | power 3.08 mW at tt |
| xrz 1.19 kOhm | 17.9, 24.6, 27.8, 11.8 | 61.4, 64.8, 67.3, 56.9 | 59.0, 59.3, 61.5, 56.9 | margin with the sensor short at ff_cold |
| xcg 200u | 18.3, 25.1, 28.3, 12.2 | 61.0, 64.6, 67.2, 56.3 | 61.2, 61.3, 63.1, 59.6 | smaller gate load helps only the 100 pF case |
| xamp 120u/0.5u | 19.4, 27.1, 30.8, 12.9 | 66.6, 70.4, 73.7, 61.9 | 63.4, 63.4, 65.6, 61.8 | `in` rose to 347 mV at tt |
| xamp 240u/0.5u | 17.2, 23.1, 26.2, 11.5 | 63.1, 65.2, 68.5, 58.8 | 65.7, 64.7, 67.6, 64.1 | sink margin -5.9 mV at ff, 85 C, 1.08 V, rejected |
| xamp 180u/0.5u | 18.0, 24.5, 27.8, 12.0 | 64.5, 67.2, 70.4, 60.0 | 64.9, 64.2, 66.8, 63.3 | supply 4016 uA at ff, 85 C, 1.32 V, outside the headroom testbench's window |
| 44 load units, xamp 150u/0.5u, 1.41 kOhm, 3.9 pF, 6.7 pF coupling | 18.5, 25.2, 28.5, 12.3 | 63.8, 66.5, 69.7, 59.3 | 62.9, 62.5, 65.3, 60.9 | supply 3888 uA there |
| xcg back to 260u, xamp 162u/0.5u, xrz 1.47 kOhm | 17.6, 23.9, 27.1, 11.7 | 63.0, 65.4, 68.4, 58.8 | 61.1, 60.7, 64.3, 58.5 | kept |

For the kept sizes, the other figures are:

| figure | bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `in` (mV) | zin | 310 | 355 | 320 | 296 |
| input noise at 10 MHz (pA/rtHz) | noise | 15.7 | | 16.9 | |
| share of obl_regamp (pA/rtHz) | noise | 8.5 | | 10.1 | |
| supply power (mW) | power | 2.97 | | | |
| common-mode loop margin (deg) | stability | 60.2 | 60.0 | 71.6 | 55.2 |
| full-scale output (mV) | event | 373.6 | | | |

The full-scale output over 20 mismatch samples at tt lies between 352 and 385 mV, and the baseline between -287 and -133 mV. At ff and 85 C, the sink keeps 20.8 mV above its Vdsat at 1.08 V and 25.3 mV at 1.32 V, where the channel draws 3478 uA and 3884 uA. `in` rose by about 11 mV at tt against the starting point, which leaves the common-gate device 414 mV of Vds at ss_hot.

## Supply rejection

A 10 mV step on vdd with a 10 ns edge must not move the output by more than 3 mV once the channel has settled (the project's row supply_step, judged by the supply bench). The first amplifier moved it by 25.6 mV at tt, the size of a 0.28 pC event, and `in` by 2.7 mV.

### The path

The load xload had its source on vdd, and its gate took `in` through xcac (6.7 pF) against its own 1.36 pF to the source, so 83% of its gate followed `in` and only 17% followed vdd between 200 kHz and well above 100 MHz. A supply step therefore raised the load's Vsg by 0.83 of the step and injected gm_l · 0.83 · dvdd into the amplifier's output. The loop balances that current at the output node by moving `in`, through the amplifier's whole transconductance:

    v_in / v_dd = c gm_l / (gm_amp + c gm_l),  c = C_ac / (C_ac + C_gg,load)

At tt the operating point gives gm_amp = 7.4 mS, gm_l = 3.5 mS and c gm_l = 2.9 mS, so v_in/v_dd = 0.28 (`.ac` of the channel with the supply as source: 0.27 from 1 to 100 MHz). The sensor's 100 pF turns the 2.7 mV at `in` into charge, which the shaper passes as an event. The same coefficient c gm_l sets both the load's transconductance boost and the supply's share, and no passive network on pgate can separate them. With passive coupling and every device's source on a rail, the transconductance from `in` at full rejection is at most the sum of the NMOS devices' gm, so the boost has to come from a load whose source is not on vdd.

### Fix

The load's source is now the node `vs`, fed by the current source xtop from vdd and held to vss by the 150 pF MOS capacitor xcvs. At 10 to 100 MHz the load's Vsg is set by xcac on its gate and xcvs on its source, and neither refers to vdd. xtop's gate and source both sit on vdd, so its current ignores a step (xcpb, 40 pF to vdd, keeps its gate on vdd where the line's 2 pF left a 4% lag). pgate's DC sits midway between `in` and nb_amp (xrb1, xrb2), which splits the 0.38 V between vdd and the amplifier's output at ss_hot_bcs between xtop and xload. The load's n-well is on `vs`, so vdd does not reach it through the body either.

| device | size | reason |
|---|---|---|
| xamp | 162u/0.5u, 12 fingers | unchanged |
| xtop | 1584u/1u, 44 fingers of 36u | units of the pb_amp line, whose diode is now 36u/1u, for a Vdsat near 0.13 V |
| xcpb | sg13_lv_pmos 360u/10u, 36 fingers, 40 pF | pb_amp follows vdd at high frequency |
| xload | 396u/0.35u, 33 fingers | moderate inversion, Vsg near 0.46 V, gm near 5 mS |
| xcvs | sg13_lv_nmos 1200u/10u, 120 fingers, 150 pF | holds `vs` against the load's gm at 10 MHz |
| xcac | 6.7 pF cap_cmim | unchanged, a floating capacitor |
| xrb1, xrb2 | 125 kOhm each | pgate midway between `in` and nb_amp |
| xrz | 2.1 kOhm | zero near 20 MHz, recovers Zin at 30 MHz |
| xcc | sg13_lv_nmos 32u/10u, 4 fingers, 3.9 pF | unchanged value |

obl_bias changed with it: the pb_amp diode xp20 is 36u/1u, and its filter resistor xr20 is 20 kOhm, because the 55 pF of xtop's gate and xcpb behind 50 kOhm left `in` 2 mV from its settled value 15 us after power-up and failed the power bench's settling check.

### Attempts

Figures from the schematic (the three drawn cells simulated from their schematics), all with `signoff sim ... --schematic --samples 0`. The first row is revision 77aa228. The attempts ran on copies of the cells in a scratch configuration that holds the channel benches of the sign-off and two scratch decks, an `.ac` of the channel with the supply as source (`in`/vdd at 10 MHz) and an operating point that prints the margins of xtop and xload. Zin is the largest to 30 MHz, the margin is the regulation loop's with the sensor.

| attempt | supply_step (mV) | in/vdd at 10 MHz | Zin (Ohm) | noise at ss_hot (pA/rtHz) | loop margin (deg) | outcome |
|---|---|---|---|---|---|---|
| signed-off amplifier | 25.6 at tt | 0.27 at tt | 27.1 at ss_hot (earlier note) | 16.9 | 60.1 at ff_cold | |
| 1. load's gate to vdd through xcac, no boost | | 0.009 at ff_cold | 38.2 at ss_hot | 19.3 | 69.6 at ff_cold | rejection 30 times better, Zin lost with the boost |
| 1a. the same, xrz 1.8, 2.1, 2.4 kOhm | | | 35.5, 33.6, 31.9 at ss_hot | | 66.0, 63.5, 61.6 at ff_cold | Zin falls slowly with rz |
| 1b. xrz 2.8 kOhm, or xamp 189u with 2.4 kOhm | | | 30.1, 30.8 at ss_hot | | 59.7, 60.5 at ff_cold | `in` 8 mV lower with the wider xamp; rejected, Zin short of 27 |
| 2. load's source on `vs`, local 10 uA reference, pgate from `in` | | | | | | load 19 to 41 mV below Vdsat at ss_hot, ss_cold and tt |
| 2a. pgate from nb_amp | | | | | | xtop 10 to 53 mV below Vdsat at ss |
| 2b. pgate between them, 150 pF ideal on `vs`, load 528u/0.35u | | 0.011 at tt | 31.6 at ss_hot | | | the wide load's drain loads the output |
| 2c. load 396u/0.35u, xrz 2.1 kOhm | 2.62 at tt, 3.11 at ss_hot | | 27.4 at ss_hot | 17.3 | 61.0 at ff_cold | xtop's current fell to 350 uA at ss_hot with its Vds (a reference at another Vds) |
| 3. xtop on the pb_amp line (24u/1u diode), MOS capacitors (261f87b) | 2.81, 3.00, 3.46, 2.47, 4.05 | 0.037 at ss_hot_bcs | 18.2, 23.7, 26.0, 13.6, 22.0 | | 61.1 at ff_cold | `in` rose 0.4 to 0.9 mV within 100 ns: the pb_amp line followed vdd at 96% |
| 3a. xtop at l = 2 um | 3.29 at ss_hot, 3.92 at ss_hot_bcs | | | | | xtop 5 mV above Vdsat at ss_hot_bcs, rejected |
| 4. xcpb 40 pF on pb_amp (575792a) | 2.53, 2.71, 3.10, 2.19, 3.56 | 0.021 at ss_hot_bcs | 18.2, 23.8, 26.0, 13.6, 22.0 | 17.9 | 61.1 at ff_cold | xtop 5 mV above Vdsat at ss_hot_bcs |
| 5. pgate midway, xtop 36u fingers (6480408) | 2.63, 2.80, 3.18, 2.28, 3.51 | | 26.8 at ss_hot | 17.8 | 61.6 at ff_cold | power bench unsettled: `in` still drifting at 15 us |
| 6. pb_amp filter 20 kOhm (8891795), kept | 2.61, 2.79, 3.17, 2.27, 3.52 | | 18.7, 24.5, 26.8, 13.9, 22.9 | 17.8 | 64.0, 66.2, 68.3, 61.6, 71.2 | met everywhere but supply_step at ss_hot and ss_hot_bcs |

Five-corner figures are at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs. For the kept revision the mirror loop's margin is 59.8 deg at ff_cold, the common-mode loops' 58.1 deg, the power 3.594 mW at tt, the input sink 20.1 and 24.9 mV above its Vdsat at ff, 85 C and 1.08 V and 1.32 V (headroom bench of revision 6480408, whose operating point is that of 8891795), and xtop and xload stay 30 and 20 mV above their Vdsat at ss_hot_bcs and 80 and 17 mV at ss_cold. The supply bench gives `in` excursions of 0.43, 0.53, 0.62, 0.33 and 0.75 mV and a gain of 89.4, 99.6, 91.0, 84.9 and 78.8 mV/pC from its 0.5 pC event, so the worst step is 0.045 pC at ss_hot_bcs.

### The remaining step

With the input stage and the bias both fed from an unstepped supply of their own, the channel still moves its output by 4.29 mV at ss_hot (revision 8891795) and 3.61 mV at ss_hot_bcs (attempt 3) while `in` moves by 0.07 mV (scratch supply deck with the front end and obl_bias on a second supply). The input stage's share partly cancels it, which leaves 3.17 mV at ss_hot. That part comes through the mirror, the shaper and the buffer, so the row cannot be met at ss_hot_bcs, and hardly at ss_hot, by the input stage alone. The input stage's own share is now the slow drift of `in` to the level that the bias lines set: nb_amp, nb_in and pb_amp move by 4 to 7% of a supply step at DC (`.ac` at 10 kHz, tt and ss_hot_bcs), so the amplifier's current and `in` settle 0.6 to 0.8 mV away over about a microsecond, which the shaper barely passes.

## MOS capacitors

The grounded capacitors of the input stage sit on nodes that stay well above threshold, so they are sg13_lv MOS capacitors with source, drain and bulk on their reference, of about 11 to 13 fF/um² against 1.5 fF/um² for cap_cmim. xcf and xcc replace cap_cmim units of 73 and 51 um square. The block bench `benches/blocks/dev_moscap.sp` (`signoff sim benches/blocks/blocks.toml moscap --corner CORNER --schematic`) reads each node's voltage and the device's threshold at the channel's operating point, then measures a replica's capacitance at that bias by `.ac` at 10 MHz. Its rows fail below 100 mV of overdrive or beyond 15% from the value the cell needs.

| device | node | needed (pF) | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | least overdrive (mV) |
|---|---|---|---|---|---|---|---|---|
| xcf, obl_rcg | nbf, 0.39 to 0.49 V | 8 | 7.87 | 7.68 | 7.60 | 8.17 | 7.73 | 224 at ff_cold |
| xcc, obl_regamp | comp, 0.60 to 0.76 V | 3.9 | 3.79 | 3.78 | 3.62 | 3.96 | 3.65 | 421 at ff_cold |
| xcvs, obl_regamp | vs, 0.78 to 0.90 V | 150 | 146.7 | 144.1 | 140.4 | 153.1 | 141.2 | 604 at ff_cold |
| xcpb, obl_regamp (PMOS, to vdd) | pb_amp, Vsg 0.46 to 0.53 V | 40 | 40.2 | 39.6 | 38.1 | 42.4 | 38.6 | 182 at ss_cold |

Figures from revision 8891795, schematic. xcac couples `in` to pgate and stays a cap_cmim, since neither plate is on a supply.
