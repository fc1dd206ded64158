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
