# Input stage (obl_rcg, obl_regamp)

## Design

The SiPM current enters `in`, the source of the common-gate device xcg. The sink xsink pulls I_B = 250 uA from `in`, so xcg passes I_B - i to `drain`. The regulation amplifier senses `in` and drives the gate of xcg, which divides the input impedance by the amplifier's gain.

The amplifier is a common-source NMOS xamp with the PMOS load xload. The load's gate is biased from pb_amp through the 100 kOhm resistor xrb and also takes the input signal through the 5.4 pF capacitor xcac. The load therefore works as a second input device in current reuse, adding its transconductance (2.8 mS) to that of xamp (5.2 mS) instead of adding its noise. xrb also keeps the noise of the pb_amp line filter out of the amplifier, which alone made about 10 pA/rtHz at 10 MHz in the plain version. Below about 250 kHz only xamp amplifies, which is of no consequence for the input impedance.

| device | size | current (tt) | reason |
|---|---|---|---|
| xcg | 260u/0.25u, 26 fingers | 239 uA | weak inversion, gm near 5.8 mS, medium length for a low threshold and a small gate load |
| xsink | 50u/1u, 25 fingers | 239 uA | 25 units of the nb_in line |
| xrf, xcf | 50 kOhm, 8 pF | | sink gate filter near 400 kHz |
| xamp | 160u/1u, 8 fingers | 372 uA | weak inversion, its Vgs places `in` near 0.30 V |
| xload | 140u/1u, 35 fingers | 372 uA | 35 units of the pb_amp line |
| xrb, xcac | 100 kOhm, 5.4 pF | | bias isolation and input coupling of the load |
| xrz, xcc | 1.7 kOhm, 7.4 pF | | lag-lead compensation |

The stage `levels/obl_rcg_stage.sp` joins the two leaves with estimated wire loads of 100 fF on `in` and 40 fF on `gate`.

### Compensation

With a plain 100 pF source the input node is the dominant pole of the loop (near 9 MHz). With the sensor attached, the pixels look like 490 Ohm above a few MHz and the input node carries only Cs plus the stage's own capacitance, about 12 pF. Its pole then lies near 100 MHz, and an uncompensated amplifier with a gain near 30 crossed over at 245 MHz with 34 deg of phase margin.

The series network xrz and xcc at the amplifier output lowers the amplifier's gain above its zero (about 13 MHz) to about 10, set by xrz, while the gain at low frequency stays near 30. The loop then crosses over near 250 MHz with the sensor and 60 MHz with 100 pF, with about 60 deg in both cases. The value of xrz trades the phase margin with the sensor against the input impedance at 30 MHz, and xcc keeps the zero below the 100 pF crossover.

### Gate filter

The sink's noise current goes straight to the output, so its gate line is filtered again inside obl_rcg. The filter's own resistor noise at 10 MHz falls with a longer time constant, but the channel's event testbench fires 3 us after the supply ramp ends. A 50 kOhm and 8 pF filter (0.4 us) was chosen. It adds about 2.4 pA/rtHz, where 200 kOhm and 10 pF would have added 1 pA/rtHz and settled in 10 us.

## Operating point

Schematic, from `benches/dev_frontend_zin.sp`. The margins are Vds less the model's Vdsat.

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

All figures are from the schematic, with obl_bias making the bias lines and obl_mirror loading `drain` (its x and y outputs held at 0.65 V). Each row was run with `signoff sim build/dev/frontend.toml BENCH --corner CORNER`.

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
| `benches/dev_frontend_zin.sp` | operating point and headroom, then `.ac` of v(in)/i(pin) with all 3600 pixels attached |
| `benches/dev_frontend_stability.sp` | loop gain by Middlebrook's double injection between the leaves, with the sensor (noisy resistors) and with 100 pF, in one run |
| `benches/dev_frontend_noise.sp` | `.noise` at 10 MHz of the current through a noiseless 1 Ohm resistor in the drain branch, referred to a test current at `in`, with 100 pF and with the sensor's resistors noiseless |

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
