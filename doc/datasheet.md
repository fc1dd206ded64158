# Obelune datasheet

Obelune is a charge-readout channel for one SiPM of a PET detector, on IHP SG13G2 with 1.2 V sg13_lv devices, rppd resistors and cap_cmim capacitors only. The anode current enters a regulated common-gate (RCG) stage that holds the input near 0.31 V at a low impedance. A current mirror with k = 0.75 copies the stage's drain current into a fully differential gm-C biquad. The biquad's zero cancels the sensor's 45 ns recovery pole, so a SiPM event leaves the channel as a unipolar semi-Gaussian pulse that peaks about 20 ns after it starts. Two NMOS source followers drive the pulse off the block. A 3-bit code on static pins trims the peaking time, and a beta multiplier with a start-up circuit biases the blocks.

```
 SiPM   in    +-----------+ drain +------------+ x, y +--------------+ y  +------------+
 anode --o----| obl_rcg + |------>| obl_mirror |----->|  obl_biquad  |--->| obl_buffer |--> outp, outn
              | obl_regamp|       | k = 0.75   |      | gm-C, trim   |    | NMOS SF x2 |
              +-----------+       | k_t = 0.25 |      +--------------+    +------------+
                                  +------------+
                                        | t     +------------+ vt  +----------+
                                        +------>| obl_tfront |---->| obl_disc |--> hit
                                                +------------+     +----------+
                                    thr0..thr5 -> obl_tdac --vth------^
              obl_bias (beta multiplier, lines of every block, pb_t of the timing branch)
```

The circuit is described in "Obelune design" (`doc/design.md`), and each block in a design note under `doc/notes/`.

## Pins

| pin | direction | description |
|---|---|---|
| in | input | SiPM anode, current into the pin, held near 0.31 V (296 to 355 mV over the sign-off corners) |
| outp, outn | output | differential pulse from a negative idle level (baseline), NMOS source followers with 100 uA sinks, 2 pF load each |
| trim0, trim1, trim2 | input | peaking-time code (trim2 is the most significant bit), static CMOS levels of vss and vdd, code 3 untrimmed |
| hit | output | CMOS on vddd and vssd, high while the timing signal is below the threshold (time over threshold) |
| thr0..thr5 | input | threshold code, static CMOS levels on vddd, thr0 the least significant |
| ten | input | timing branch on; low turns off obl_disc and obl_tdac and holds hit low |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vddd, vssd | supply | supply pair of the discriminator's output stage and of the configuration logic, at vdd's level |

A trim pin drives only the gates of the capacitor switches in the two obl_trimcap banks, so it draws no static current. The trim, threshold and ten pins are static levels, which the configuration logic obl_ctrl drives (section Configuration logic).

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| load on outp and on outn | 2 pF to vss each |
| trim pins | static levels at vss or vdd, set before the channel is used |
| sensor | the SiPM equivalent circuit below, cathode held Vbd + Vov above the settled input |
| full-scale event | 4 pC |

The channel is specified with a SiPM model built as the equivalent circuit with Nf fired pixels of the thesis chapter on SiPM readout electronics (Section 3, Figure 3.4). The model is a testbench fixture with ideal elements and a switch that closes for 1.5 ns. It is no part of the IP.

| sensor parameter | value |
|---|---|
| pixels N | 3600 |
| diode capacitance Cd, per pixel | 25 fF |
| quench capacitance Cq, per pixel | 0.1 fF |
| grid, pad and trace capacitance Cs | 10 pF |
| quench resistance Rq, per pixel | 1.79 MOhm |
| diode series resistance Rd, per pixel | 10 kOhm |
| breakdown Vbd, overvoltage Vov | 25 V, 3.0 V |
| charge per fired pixel, Vov(Cd + Cq) | 75.3 fC |
| fired pixels for 4 pC | 53.1 |

## Electrical characteristics

The corners are those of the sign-off. tt, ss_cold, ss_hot and ff_cold are the specification's corners, and ss_hot_bcs is added by the project.

| corner | process | vdd (V) | temperature (C) | passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | -20 | wcs |
| ss_hot | ss | 1.08 | 85 | wcs |
| ff_cold | ff | 1.32 | -20 | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |

The figures of every sign-off row in the run of 6317925 (`.ci/run` on a clean clone, extracted front end) are in the README's results table, and the supply rejection and area below come from that run too. The detailed tables that follow were not regenerated since the supply-rejecting amplifier, the front end's redraw and the shaper's re-bias. They come from the sign-off run of e8bb7e4 (`.ci/run` on a clean clone), unless the row says otherwise, and describe that earlier design. In that run obl_rcg, obl_regamp and obl_mirror are simulated from their extracted layouts with capacitance only, and obl_bias, the shaper and the buffer from their schematics with estimated wire loads. This view is written "extracted front end" below. The sign-off's table labels such runs "schematic". The bench column names the testbench whose run folder gives the figure. Limits without parentheses are the specification's rows, and limits in parentheses are rows that the project added. Figures at code 3 are untrimmed, and "chosen code" is the code that the trim search picks at that corner.

### Input

| parameter | bench | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| largest \|Zin\|, 1 kHz to 30 MHz, sensor attached (Ohm) | zin | | 30 | 18.8 | 25.6 | 29.1 | 12.3 | 22.6 |
| \|Zin\| at 1 kHz (Ohm) | zin | | | 7.8 | 8.7 | 11.3 | 5.7 | 10.2 |
| input voltage, idle (mV) | zin | | | 309.6 | 354.8 | 319.6 | 295.7 | 337.4 |
| peak input current, 4 pC event (uA) | event | | 150 | 92.6 | 88.9 | 89.5 | 94.6 | 90.2 |
| peak input current, two 4 pC events 50 ns apart (uA) | event | | | 120.4 | 114.6 | 117.4 | 123.0 | 118.8 |
| charge into `in`, 4 pC event (pC) | event | | | 4.089 | 4.090 | 4.089 | 4.089 | 4.089 |

The sensor delivers 4.089 pC for a nominal 4 pC because Rq conducts during the 1.5 ns closure, which the charge formula leaves out.

### Transfer and output

| parameter | bench | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| full-scale output, 4 pC, code 3 (mV) | event | 300 | 450 | 361.6 | 409.2 | 369.1 | 342.3 | 323.8 |
| full-scale output, 4 pC, chosen code (mV) | trim | (300) | (450) | 361.1 | 439.9 | 393.2 | 334.3 | 315.6 |
| linearity, 0.25 to 4 pC, chosen code (% of 300 mV) | linearity | | 1 | | 0.94 | | | |
| full-scale output of the linearity run (mV) | linearity | 300 | | | 440.8 | | | |
| gain of the line fit (mV/pC) | linearity | | | | 110.1 | | | |
| output 100 ns after the event, chosen code (% of peak) | trim | (-3) | (3) | -1.96 | -1.38 | 0.78 | 0.84 | 0.97 |
| output 100 ns after the event, code 3 (% of peak) | event | | | -1.93 | -8.31 | -4.20 | 3.63 | 3.26 |
| second of two events 100 ns apart, from the first one's baseline, code 3 (mV) | event | | | 364.9 | 388.5 | 356.4 | 355.6 | 335.5 |
| idle output outp - outn, the baseline (mV) | event | (-320) | (-80) | -143.8 | -140.2 | -172.7 | -122.3 | -193.9 |
| idle output common mode (mV) | event | | | 342.0 | 249.7 | 283.1 | 405.3 | 270.0 |
| swing of yp - yn, 4 pC, code 3 (mV) | event | | | 420.8 | 475.6 | 437.4 | 392.3 | 384.6 |
| follower gain, output over y swing | event | | | 0.859 | 0.861 | 0.844 | 0.873 | 0.842 |

Twenty fixed-seed mismatch samples at tt (event and trim benches, extracted front end) give the following. Every sample chose code 3.

| parameter | bench | min | max | least | greatest | spread |
|---|---|---|---|---|---|---|
| full-scale output, 4 pC, code 3 (mV) | event | 300 | 450 | 356.3 | 370.9 | sigma 3.9 |
| full-scale output, chosen code (mV) | trim | | | 355.8 | 370.3 | |
| baseline (mV) | event | (-320) | (-80) | -163.7 | -129.6 | sigma 10.3, at most (40) |
| output 100 ns after the event, chosen code (% of peak) | trim | | | -2.82 | -1.34 | |

### Peaking time

| parameter | bench | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| peaking time, chosen code (ns) | trim | 18 | 22 | 20.82 | 21.29 | 21.31 | 19.22 | 19.99 |
| chosen code | trim | | | 3 | 2 | 2 | 4 | 4 |
| peaking time, code 3, untrimmed (ns) | trim | | | 20.82 | 24.10 | 24.17 | 17.88 | 18.89 |
| trim span down, code 0 against code 3 (%) | trim | 35 | | 40.2 | 37.3 | 39.1 | 41.0 | 36.2 |
| trim span up, code 7 against code 3 (%) | trim | 35 | | 43.6 | 43.3 | 40.0 | 45.0 | 41.9 |

The untrimmed peaking time spreads from 17.88 ns (ff_cold) to 24.17 ns (ss_hot) over the corners. Over 20 mismatch samples at tt the trimmed peaking time lies at 20.55 to 21.21 ns (sigma 0.15 ns) against the project's row of 18 to 22 ns.

### Stability

| parameter | bench | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| regulation loop phase margin, SiPM source (deg) | stability | 55 | | 64.1 | 66.3 | 69.6 | 60.1 | 72.4 |
| its crossover (MHz) | stability | | | 324 | 266 | 261 | 398 | 298 |
| regulation loop phase margin, 100 pF source (deg) | stability | | | 59.6 | 59.4 | 62.9 | 56.8 | 57.8 |
| its crossover (MHz) | stability | | | 53.6 | 44.5 | 41.0 | 68.3 | 46.2 |
| regulation loop gain at 10 kHz | stability | | | 21.7 | 23.7 | 18.0 | 24.3 | 16.6 |
| mirror input loop phase margin (deg) | stability | (55) | | 60.3 | 60.8 | 64.0 | 58.4 | 60.3 |
| common-mode loops' phase margin, worst at codes 0 and 7 (deg) | stability | 55 | | 64.4 | 67.0 | 69.7 | 59.2 | 68.0 |
| common-mode loops' DC gain, least | stability | (10) | | 54.5 | 66.1 | 37.6 | 67.9 | 28.2 |
| common-mode error of x and y against vcm, largest (mV) | stability | | (60) | 27.9 | 15.9 | 32.3 | 25.9 | 33.3 |

The loop gains are taken by double injection between leaves. The mirror's input loop is opened between `drain` and `sense`, and each common-mode loop at `cmc`. Over 20 mismatch samples at tt the stability bench gives a regulation loop margin of 63.3 to 65.5 deg with the SiPM and 58.6 to 60.5 deg with 100 pF, a mirror loop margin of 60.0 to 60.6 deg, a common-mode margin of 62.7 to 66.2 deg, a least common-mode DC gain of 52.3 to 56.5 and a common-mode error of 24.1 to 32.0 mV (the last against the project's bound of 60 mV).

### Noise

| parameter | bench | min | max | ss_hot |
|---|---|---|---|---|
| input current noise at 10 MHz, 100 pF source (pA/rtHz) | noise | | 20 | 16.9 |
| the same, stretch row (pA/rtHz) | noise | | 12 | 16.9, missed |
| input current noise at 10 MHz, SiPM with noiseless resistors (pA/rtHz) | noise | | | 14.7 |

The figure is from `.noise` at code 3 with the extracted front end. Referred to the input at 10 MHz with 100 pF, the mirror gives 10.3 pA/rtHz, obl_regamp 10.1, the input sink with its filter 6.2, the shaper 6.1, the buffer 0.8, the common-gate device 0.6 and the bias 0.5. The stretch row is printed and gates nothing. The noise is not given at the other corners, because the specification sets its row at ss_hot only.

### Power and start-up

| parameter | bench | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| power, idle, average over 14 to 15 us after power-up (mW) | power | | 4 | 3.60 | | | | |
| supply current, operating point (uA) | zin | | | 3008 | 1872 | 2872 | 3285 | 3722 |
| supply power from that current (mW) | zin | | | 3.61 | 2.02 | 3.10 | 4.34 | 4.02 |
| bias start-up, worse of 1 us and 1 ms ramps over forced-on current (obl_bias alone, schematic) | startup | 0.95 | 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| bias reference current (obl_bias alone, schematic) (uA) | startup | | | 12.27 | 8.28 | 11.76 | 13.26 | 15.17 |
| vcm (obl_bias alone, schematic) (mV) | startup | | | 623 | 561 | 560 | 685 | 560 |
| output within 2 mV of idle and below 1 mV/us, after the start of a 1 us supply ramp (us) | event | | | 7.75 | 7.50 | 8.05 | 7.05 | 6.95 |

The power row is set at tt only. At ff, 85 C the channel draws 4159 uA at 1.08 V and 4743 uA at 1.32 V (headroom bench), which is 4.49 and 6.26 mW. The start-up bench runs obl_bias alone from its schematic. The settling time is read from the event bench's waveform with the criterion in the row. The supply powers are the operating-point current times the corner's supply.

### Supply rejection

A 10 mV step with a 10 ns edge on the supply, once the channel has settled, moves the output by the amounts below, and `in` by far less than the 2.7 mV of the earlier amplifier (`supply` bench, sign-off run of 6317925, extracted front end, code 3, steps of both signs, the larger excursion). The equivalent charge divides the excursion by the gain of a 0.5 pC event in the same run.

| parameter | bench | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| output excursion (mV) | supply | (at most 3) | 2.65 | 2.85 | 3.18 | 2.29 | 3.47 |

The row misses at ss_hot and ss_hot_bcs. With the input stage and the bias on a supply of their own, the mirror, shaper and buffer alone leave about 4 mV at ss_hot (schematic, `doc/notes/frontend.md`).

### Area

The drawn blocks' areas are the sign-off's figures (`signoff run signoff/frontend.toml`, `CELL.area_um2`, extracted layout of 6317925). The rest of the channel is not drawn, and its area is estimated from its cap_cmim, 49.6 pF in the two trim banks, 9.8 pF in the two common-mode feedback amplifiers and 8 pF in the bias, at 1.5 fF/um^2 and with 30% more for devices and wiring.

| block | size (um) | area (um^2) | source |
|---|---|---|---|
| obl_rcg | 118 x 64 | 7588 | drawn |
| obl_regamp | 212 x 176 | 37390 | drawn |
| obl_mirror | 200 x 158 | 31568 | drawn |
| obl_bias, shaper and buffer | | about 58000 | estimate |
| whole channel | | about 135000 (0.135 mm^2) | estimate |

A 64-channel chip needs about 8.6 mm^2 for the channels alone. The supply-rejecting amplifier holds 190 pF of MOS capacitance (150 pF on its load's source and 40 pF on its current source's gate), which took obl_regamp from 15655 to 37390 um^2. The input sink's gate filter and the compensation capacitor are MOS capacitors too, which took obl_rcg from 11047 to 7588 um^2.

### Headroom

| parameter | bench | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| input sink, Vds above Vdsat (mV) | headroom | (15) | | 125.1 | 211.6 | 102.3 | 134.3 | 100.8 |
| input sink current (uA) | headroom | | | 239.8 | 160.3 | 240.9 | 247.2 | 318.9 |
| common-gate device, Vds (mV) | zin | | | 574 | 441 | 393 | 755 | 337 |
| common-gate device, Vds above Vdsat (mV) | headroom | | | 455.9 | 344.1 | 257.9 | 651.8 | 200.3 |
| regulation amplifier load, Vsd (mV) | zin | | | 570 | 320 | 421 | 725 | 383 |
| least idle Vds above Vdsat over shaper tails, CMFB tails, buffer sinks, mirror fold and cancellation sinks (mV) | headroom | (20) | | 48.8 | 21.0 | 37.8 | 58.3 | 24.2 |

### Spiking sensor

The event_spike bench fires one 4 pC event at code 3 into two channels in one transient, one with the stated sensor and one with Cq = 2 fF and Cd = 23.1 fF, which keeps the charge and tau_r but passes a fast spike through the quench capacitors.

| parameter | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| peak output, spiking over stated sensor | (0.95) | (1.15) | 1.054 | 1.084 | 1.038 | 1.072 | 1.075 |
| peak input current, spiking sensor (uA) | | | 221.8 | 172.6 | 203.0 | 245.7 | 244.9 |
| least common-gate current during the spike (uA) | | | 19.6 | 4.0 | 33.7 | 11.5 | 65.6 |
| rise of `in` during the spike (mV) | | | 12.4 | 13.4 | 13.0 | 11.7 | 12.3 |

The 150 uA row on the peak input current holds for the stated sensor only. With the spiking sensor the common-gate device stays on and the charge into the input matches the stated sensor's within 0.04%.

### Fast process, 85 C

The sign-off runs these rows at ff_cold with the temperature at 85 C and the supply at both ends (extracted front end, passives bcs).

| parameter | bench | min | max | 1.08 V | 1.32 V |
|---|---|---|---|---|---|
| full-scale output, chosen code 4 (mV) | trim | (300) | (450) | 301.4 | |
| linearity, chosen code (% of 300 mV) | linearity | | (1) | 0.21 | |
| gain of the line fit (mV/pC) | linearity | | | 75.6 | |
| peaking time, chosen code (ns) | trim | | | 19.75 | |
| output 100 ns after the event, chosen code (% of peak) | trim | | | 2.18 | |
| input sink, Vds above Vdsat (mV) | headroom | (15) | | 20.8 | 25.3 |
| least idle Vds above Vdsat (mV) | headroom | (20) | | 34.5 | 47.6 |
| input voltage (mV) | headroom | | | 259.0 | 269.8 |
| supply current (uA) | headroom | | | 4159 | 4743 |

### Crossings

The crossings of the specification's ranges that the locked corners leave out were run once with `make crossings`, outside the sign-off, on the present cells with the extracted front end. The figures are those recorded in the notes "Crossings outside the locked corners" (`doc/notes/crossings.md`). ff_hot_low repeats the fast, 85 C, 1.08 V case above.

| crossing | process | vdd (V) | temperature (C) | passives |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_cold_wcs | ff | 1.32 | -20 | wcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_cold_high | ss | 1.32 | -20 | wcs |

| parameter | min | max | ss_cold_bcs | ff_cold_wcs | ff_hot_wcs | ff_hot_low | ss_cold_high |
|---|---|---|---|---|---|---|---|
| largest \|Zin\| to 30 MHz (Ohm) | | 30 | 19.2 | 16.6 | 19.1 | 18.4 | 18.2 |
| regulation loop margin, SiPM source (deg) | 55 | | 68.2 | 59.1 | 62.2 | 68.0 | 60.2 |
| regulation loop margin, 100 pF source (deg) | | | 54.3 | 61.1 | 65.0 | 59.4 | 59.9 |
| mirror input loop margin (deg) | (55) | | 56.8 | 61.8 | 67.1 | 61.3 | 60.8 |
| common-mode loops' margin, worst (deg) | 55 | | 64.4 | 61.4 | 68.0 | 69.2 | 65.1 |
| common-mode loops' DC gain, least | (10) | | 62 | 69 | 21 | 28 | 73 |
| common-mode error, largest (mV) | | (60) | 16.1 | 25.2 | 40.4 | 39.7 | 19.6 |
| chosen code, peaking time (ns) | 18 | 22 | 4, 19.8 | 2, 19.8 | 2, 20.4 | 4, 19.7 | 2, 20.0 |
| full-scale output, chosen code (mV) | (300) | (450) | 350 | 411 | 371 | 301.4 | 428 |
| output 100 ns after the event, chosen code (%) | (-3) | (3) | -1.5 | 1.5 | 2.1 | 2.2 | 0.5 |
| trim span down, up (%) | 35 | | 36.1, 46.7 | 43.6, 42.5 | 42.9, 40.2 | 37.0, 42.4 | 41.6, 43.9 |
| input sink above Vdsat (mV) | (15) | | 212 | 134 | 26.6 | 20.8 | 217 |
| least idle Vds above Vdsat (mV) | (20) | | 24.8 | 54.1 | 41.7 | 34.5 | 41.8 |
| supply current (uA) | | | 2425 | 2573 | 3696 | 4159 | 2268 |

The regulation loop with a plain 100 pF source keeps 54.3 deg at ss_cold_bcs. That case holds no row, since the specification sets the margin with the SiPM as source. The event, noise, power, start-up and linearity benches were not run at these crossings, except at ff_hot_low through the sign-off rows above.

## Timing branch

A quarter copy of the input current (k_t = 0.25) feeds obl_tfront, whose common-gate input and 23 kOhm load turn it into `vt` with about 8.7 mV a pixel at tt. A slow loop holds vt's idle level at a replica. obl_tdac lowers a second replica by the threshold code, and obl_disc drives `hit` high while `vt` is below `vth`. The design is in "Obelune design", section "Timing branch".

Figures from the sign-off's spec rows (`signoff run signoff/obelune.toml --only spec` on a clean clone of 6cbe069, front end extracted, timing blocks from their schematics). The threshold is the code nearest 1.5 pixels, a pixel being the sensor's 1.68 uA at the pin times the mid-band transimpedance to vt. Jitter and noise hits are estimates from .noise at the comparator's input with the SiPM's resistors noisy. That run held `ten` high from the start of the supply ramp, the harder case for the idle window and the settling, and the timing, supply, kickback and power benches still do. The event bench now raises `ten` 10.5 us after the ramp, as a configuration frame does after reset (see Power-up).

| parameter | bench | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| pixel at vt (mV) | timing | | 8.68 | 9.45 | 9.24 | 7.96 | 7.39 |
| code nearest 1.5 pixels | timing | | 6 | 8 | 6 | 5 | 4 |
| hits differing from one per event of 2 pixels or more, none for 1 pixel | timing | 0 | 0 | 0 | 0 | 0 | 0 |
| hits in a 10 us idle window | timing | 0 | 0 | 0 | 0 | 0 | 0 |
| delay, start of a 4 pC event to hit (ns) | timing | at most 5 | 3.39 | 4.16 | 3.95 | 2.87 | 3.33 |
| walk, 0.25 to 4 pC (ns) | timing | at most 3 | 4.16 | 4.66 | 4.86 | 3.30 | 3.83 |
| jitter at 4 pC, estimate (ps) | timing | at most 25 | 41.7 | 40.2 | 42.6 | 45.8 | 47.0 |
| jitter at 5 pixels, estimate (ps) | timing | at most 250 | 171 | 167 | 185 | 155 | 195 |
| noise at the comparator's input (mV rms) | timing | | 1.41 | 1.25 | 1.44 | 1.36 | 1.42 |
| noise hits at the threshold, Rice estimate (Hz) | timing | at most 1000 | 3e-14 | 2e-19 | 8e-16 | 2e-7 | 5e-4 |
| vt 10 us after the supply ramp, from its idle level (pixels) | timing | at most 0.1 | 0.039 | 0.201 | 0.029 | 0.014 | 0.028 |
| time over threshold, 2 px / 5 px / 0.25 pC / 4 pC (ns) | timing | | 19 / 73 / 45 / 184 | 19 / 73 / 46 / 187 | 19 / 74 / 46 / 189 | 34 / 85 / 56 / 185 | 43 / 93 / 64 / 196 |
| charge path's output, hit switching against ten low (mV) | kickback | at most 3 | 0.019 | 0.015 | 0.014 | 0.030 | 0.018 |
| hits from +-10 mV supply steps | supply | 0 | 0 | 0 | 0 | 0 | 0 |

With the plain 100 pF source in the same runs the delay is 4.64, 5.55, 5.39, 3.95 and 4.60 ns, the walk 5.05, 5.77, 6.04, 4.00 and 4.89 ns, the jitter at 4 pC 87, 89, 92, 92 and 98 ps, the noise hits 0.005, 5e-6, 5e-5, 30 and 58 Hz (tt, ss_cold, ss_hot, ff_cold, ss_hot_bcs), and every event gives its one hit. The walk, the 4 pC jitter and the settling at ss_cold miss, and stand in `signoff/pending` with their attempts (`doc/notes/timing.md`, sections "Walk and jitter" and "Settling remedies tried").

### Threshold

| parameter | bench | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| mean step (pixels) | dac | 0.2 to 0.3 | 0.273 | 0.181 | 0.268 | 0.293 | 0.352 |
| least step (pixels) | dac | at least 0 | 0.242 | 0.165 | 0.240 | 0.266 | 0.321 |
| code 0 above vt's idle level (pixels) | dac | at most 0.5 | -0.02 | 0.04 | 0.00 | -0.07 | -0.01 |
| code 63 less the magnitude of code 0 (pixels) | dac | at least 12 | 17.1 | 11.4 | 16.9 | 18.3 | 22.2 |

Same run as above. Over 20 mismatch samples at tt code 0 lies from -0.43 to +0.17 pixel above vt's idle level (dac bench, same run). The mismatch rows now read codes 0 and 63 from operating points (dac_ends bench), which agree with the dac bench's slots within 0.02 pixel at tt (`signoff sim signoff/obelune.toml dac_ends --corner tt --samples 0`, e0edaf5: -0.045 and 17.13 pixels). The step follows the constant-gm line pb_t, so it misses at ss_cold and ss_hot_bcs, and the reach at ss_cold (`signoff/pending`).

A threshold is set from a dark-count scan (Records, "Threshold scan"): the hit rate against the code falls in steps at one, two and more pixels, and one pixel peaks near 1.1 pixels at vt because the mirror overshoots. Set the code a little below the step where the rate of two coincident pixels begins, which is near 1.5 pixels. The comparator's own offset, 3.0 mV sigma over 20 samples at tt (block bench disc_slow), about 0.35 pixel, adds to the idle offset above and is taken up by the scan.

### Baseline

The loop holds vt's mean at its reference, so the baseline rises by the mean signal. Single pixels at 1 MHz shift it by 0.056 pixel; 4 pC events at 100 kHz lift it by up to 1.16 pixel right after each event, gone within 5 us, 0.20 pixel on average between events (block bench tfront_rate, tt, schematic, `doc/notes/timing.md`).

### Power

| parameter | bench | tt |
|---|---|---|
| channel, ten high (mW), at most 3.85 | power | 3.841 |
| channel, ten low (mW) | power | 3.810 |
| configuration logic at idle, 100 MHz (mW) | flow | 0.061 |
| channel and logic, ten high (mW), at most 4 | | 3.902 |

The channel's figures are from the sign-off run of `.ci/run` on a clean clone of 804cb33 (3.841 and 3.810 mW, schematic timing blocks, front end extracted). With `ten` low the threshold DAC's replica and reference keep drawing their current, about 11 uA, into vss, so that raising `ten` leaves the bias line pb_t undisturbed (Power-up). The logic's figure is the flow's, below.

## Configuration logic

obl_ctrl holds the channel's configuration and counts its hits. It is synthesisable SystemVerilog (`rtl/obl_ctrl.sv`) on `clk` at 100 MHz, with one toggle flop clocked by `hit`. The serial pins are sampled by `clk` through two-flop synchronisers, and the toggle flop reaches `clk`'s domain through a two-flop synchroniser and an edge detector, so every hit counts whatever its width when hits are at least 30 ns apart. Reset is asserted asynchronously and released synchronously, and every output is known after reset. Register groups that do not sample are clock-gated, so that at idle only the synchronisers of `sle` and `hit`, the reset synchroniser and two clock gates see every edge of `clk`. The design and its testbench are described in `doc/notes/logic.md`.

| pin | direction | description |
|---|---|---|
| clk, rst_n | input | 100 MHz clock, active-low reset |
| sclk, sdi, sle | input | serial clock, data and latch enable, sampled by clk |
| sdo | output | serial data out |
| hit | input | from obl_channel, asynchronous |
| trim[2:0], thr[5:0], ten | output | to obl_channel's trim0..trim2, thr0..thr5 and ten |
| vddd, vssd | supply | digital supply pair, shared with obl_disc's output stage |

### Register map

| field | bits | reset | function |
|---|---|---|---|
| trim | [2:0] | 3 | peaking-time code |
| thr | [8:3] | 63 | threshold code, highest after reset so that a new channel is quiet |
| ten | [9] | 0 | timing branch on |
| cen | [10] | 0 | hit counter on |
| spare | [15:11] | 0 | read back, drives nothing |

The word after reset is 16'h01FB. A frame is 32 bits shifted in on `sdi` while `sle` is low, most significant bit first. The first 16 bits are ignored and should be zeros, and the last 16 are the new configuration word. On `sdo` the same frame carries the count captured at the previous rising edge of `sle`, then the configuration word in force since that edge. At the rising edge of `sle` the new word drives the outputs, the count is captured and the counter is cleared. The counter counts each hit while `cen` is 1 and stops at 16'hFFFF. The first read-back after reset gives a count of zero and the word 16'h01FB.

### Frame timing

| interval | limit |
|---|---|
| period of `sclk` | at least 40 ns, high and low at least 20 ns each |
| `sle`'s fall to `sclk`'s first rise | at least 40 ns; `sclk` may be at either level at the fall |
| `sdi` | changes at `sclk`'s fall, steady while `sclk` is high |
| `sclk`'s last rise to `sle`'s rise | at least 20 ns |
| `sle` high between frames | at least 40 ns |
| `sdo` after a rise of `sclk` or `sle` | 20 to 30.5 ns, read by the master at the next rise of `sclk` |
| `trim`, `thr`, `ten` after `sle`'s rise | within 35 ns |
| `hit` high, and from one rise to the next | at least 2 ns, at least 30 ns |

### Logic figures

| figure | value |
|---|---|
| testbench failures, outputs unknown after reset (logic bench) | 0, 0 (1346 checks in each of three runs) |
| worst setup or hold slack, slow corner, 5% derate (ns) | 0.299 (hold) |
| worst setup or hold slack, fast corner, 5% derate (ns) | 0.099 (hold) |
| violations after detailed routing | 0 |
| cells, area (um2) | 310, 6330 |
| power at idle, typical Liberty, 100 MHz (mW) | 0.061 |

From `signoff sim signoff/obelune.toml logic --corner tt` and `NUM_CORES=2 signoff sim signoff/obelune.toml flow --corner tt` at 594d8c1. The flow is the kit's stock OpenROAD flow (`flow/run.sh`, settings in `doc/notes/flow.md`), with one corner loaded at a time for the slack. The idle power comes from the routed netlist simulated in Icarus with `clk` running and the other inputs still. The layout is in `doc/img/layout_obl_ctrl.png`.

## Trim

The code is trim2·4 + trim1·2 + trim0. Each bit switches cap_cmim units from each node of x and y to vss, with weights of 1, 2 and 3.5 units. A node's capacitance is its parasitics, a fixed part and the switched units, so code 0 keeps about 30% of the capacitance of code 3. Because the zero moves with the capacitance of x while the sensor's pole stays, the peaking time changes less than the capacitance, and the tail 100 ns after the event changes from code to code.

| code | trim2 trim1 trim0 | switched units |
|---|---|---|
| 0 | 0 0 0 | 0 |
| 1 | 0 0 1 | 1 |
| 2 | 0 1 0 | 2 |
| 3 | 0 1 1 | 3 |
| 4 | 1 0 0 | 3.5 |
| 5 | 1 0 1 | 4.5 |
| 6 | 1 1 0 | 5.5 |
| 7 | 1 1 1 | 6.5 |

The trim search scores each code by the larger of its peaking time's distance from 20 ns as a share of 2 ns and its output 100 ns after the event as a share of 3% of the peak, and takes the code with the least score, the lower code on a tie. A code near 20 ns whose tail leaves the 3% window therefore loses to a neighbour a little further from 20 ns with a small tail. The tables below come from the trim bench's run folders of the sign-off run of e8bb7e4 (extracted front end), read with the measurements of the trim post (`trim_code0.txt` to `trim_code7.txt`, peak above the 50 ns baseline before the event, parabola through the largest sample). The chosen code is in bold, chosen in that run on the peaking time alone. That run printed no tail for the codes it did not choose. The last column is ff_cold at 85 C and 1.08 V.

Peaking time (ns):

| code | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|---|
| 0 | 12.45 | 15.11 | 14.72 | 10.54 | 12.06 | 11.70 |
| 1 | 15.61 | 18.58 | 18.43 | 13.21 | 14.77 | 14.32 |
| 2 | 18.12 | **21.29** | **21.31** | 15.43 | 16.82 | 16.40 |
| 3 | **20.82** | 24.10 | 24.17 | 17.88 | 18.89 | 18.57 |
| 4 | 22.26 | 25.67 | 25.68 | **19.22** | **19.99** | **19.75** |
| 5 | 25.11 | 28.84 | 28.60 | 21.82 | 22.36 | 22.10 |
| 6 | 27.68 | 31.87 | 31.34 | 24.00 | 24.70 | 24.41 |
| 7 | 29.91 | 34.54 | 33.83 | 25.92 | 26.81 | 26.44 |

Full-scale output of a 4 pC event above the baseline (mV):

| code | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|---|
| 0 | 438.6 | 509.5 | 451.6 | 405.2 | 383.7 | 361.4 |
| 1 | 411.9 | 477.5 | 422.7 | 384.0 | 364.0 | 342.8 |
| 2 | 383.9 | **439.9** | **393.2** | 360.6 | 342.1 | 323.8 |
| 3 | **361.1** | 408.8 | 368.6 | 341.7 | 323.4 | 307.8 |
| 4 | 351.8 | 396.0 | 358.2 | **334.3** | **315.6** | **301.4** |
| 5 | 335.7 | 373.9 | 339.7 | 321.5 | 301.6 | 289.5 |
| 6 | 322.2 | 355.7 | 324.0 | 310.7 | 290.1 | 279.6 |
| 7 | 310.2 | 340.2 | 310.4 | 301.0 | 280.2 | 270.9 |

The full-scale rows apply at the chosen code only. Other codes leave that window at some corners (509.5 mV at code 0, ss_cold, and 280.2 mV at code 7, ss_hot_bcs). The baseline does not depend on the code. The trim bench starts each code from an operating point and gives the same baseline as the event bench within 0.1 mV at the locked corners (-171.2 mV at ff, 85 C, 1.08 V).

## Typical curves

The curves are drawn by `doc/plots.py` (`make plots`) from the run folders of the sign-off run of e8bb7e4, with the front end extracted.

A full-scale event at tt and code 3, with the current into `in` (event bench).

![4 pC event at tt, code 3, with the input current](img/event_tt.png)

The event at each code at tt (trim bench). The grey line marks 100 ns after the event, where the tail is judged.

![Trim codes at tt](img/trim_tt.png)

The loop gain of the regulation loop at tt with both sources, and with the SiPM source at the five corners (stability bench).

![Regulation loop gain at tt](img/loop_tt.png)

![Regulation loop gain over the corners](img/loop_corners.png)

Power-up at code 3 from the start of a 1 us supply ramp through 0.5 Ohm (event bench).

![Output during power-up](img/powerup.png)

Input-referred noise against frequency at ss_hot (noise bench).

![Input noise at ss_hot](img/noise_ss_hot.png)

The zin bench of the sign-off run writes only its figures (`zin_max_ohm`, `zin_dc_ohm`) and no curve, so no plot of the input impedance against frequency is given for tt or ss_hot.

## Model

`model/obl_channel.va` is a Verilog-A model of the channel for OpenVAF, with the same pins. Its equations and fit are described in the note "Channel model" (`doc/notes/model.md`). At each corner the sign-off's model bench fits its parameters from block runs of the front end, the shaper, the transconductors, the trim capacitors and the buffer, lets the model choose the trim code, and runs the model and the transistors on the same 4 pC event at code 3, at that code and at the code below it, which the transistors' own search may choose. The figures below are from the sign-off run of 0c5a47a (`.ci/run` on a clean clone, front end extracted, the rest schematic).

| parameter | min | max | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|
| peak error of the model, worst of code 3, the chosen code and the code below it (%) | | 3 | 1.45 | 2.04 | 2.08 | 1.05 | 0.37 |
| code chosen by the model | | | 3 | 2 | 2 | 5 | 4 |
| peak, transistors / model, code 3 (mV) | | | 361.1 / 363.6 | 408.8 / 412.2 | 368.6 / 370.2 | 341.7 / 345.3 | 323.4 / 324.6 |
| peaking time of the model against the transistors, code 3 (%) | | | -3.1 | -3.2 | -2.1 | -3.9 | -1.4 |
| least rise of the model's peaking time from code to code (% of code 3) | (3) | | 7.1 | 6.4 | 6.3 | 7.6 | 5.6 |
| run time of the model over the transistors' | | | 0.0008 | 0.0014 | 0.0013 | 0.0009 | 0.0008 |

The model peaks 0.3 to 0.8 ns early. Its trim table is therefore a little short, and at ff_cold it chooses code 5 where the transistors' trim search chooses code 4.

Parameters fitted at tt:

| part | parameters |
|---|---|
| input | vin0 = 309.6 mV, r0 = 6.40 Ohm, r1 = 27.7 Ohm, l1 = 94.3 nH |
| mirror | kx = 0.7536, ky = 0.7498, f0 = 60.0 MHz, q = 0.964, tauz = 1.68 ns; per uA of event current, k +0.008%, f0 -0.067 MHz, q +0.00045 |
| x node | C1 = 1.68 pF + 3.20, 6.40 and 11.20 pF for the bits (per node), r1c = 29.9 Ohm, g_x = 38.8 uS + knees of 10.3 and 9.5 uS at 0.3 V, copies' conductance -0.029 uS per uA |
| y node | C2 = 1.75 pF + 0.44, 0.88 and 1.54 pF for the bits (per node), g_y = 48.5 uS + knees of 0.9 and 1.9 uS at 0.3 V, copies' conductance -0.042 uS per uA |
| transconductors | Gf = 212.8 uS (limit 0.92 V), G2 = 133.0 uS (0.65 V), Gq = 74.3 uS (0.98 V) with a 1.48 ns pole, couplings cf = 22 fF and c2x = 96 fF |
| idle | ix0 = -34.8 uA, iy0 = -20.2 uA per node, so x and y rest where the transistors do |
| followers | a1 = 0.861, vocm = 342.6 mV, rout = 385 Ohm |
| supply | idd = 3.01 mA at 1.2 V |

## Records

`make records` writes the records that are too long for the sign-off into `doc/records/`. Each CSV file names its generator and run in its first line. The linearity, rate and trim records come from the model, fitted at each corner from block runs of the present cells (front end extracted, the rest schematic), in one run of `make records-model`. The noise records come from the transistors (`make records-noise`).

### Linearity, model

One event per charge from 0.05 to 6 pC in 0.05 pC steps, at the code the model chooses, against the line fitted over 0.25 to 4 pC (`doc/records/model_linearity.csv`).

| corner | code | gain (mV/pC) | largest deviation, 0.25 to 4 pC (% of 300 mV) | largest deviation, 0.05 to 6 pC (%) |
|---|---|---|---|---|
| tt | 3 | 91.0 | 0.50 | 3.4 |
| ss_cold | 2 | 111.9 | 1.15 | 10.3 |
| ss_hot | 2 | 100.0 | 0.65 | 4.9 |
| ff_cold | 5 | 80.6 | 0.26 | 1.8 |
| ss_hot_bcs | 4 | 79.4 | 0.76 | 1.2 |

The model's large-signal terms were fitted over a 4 pC event's swing, so the figures above 4 pC extrapolate it. At ss_cold a 6 pC event takes about 130 uA from an input sink that carries about 160 uA, and the deviation there grows quickly. The transistors' linearity row (0.94% at ss_cold over seven charges) is the sign-off's figure. The model gives 1.15% over the finer steps.

![Linearity of the model at every corner](img/model_linearity.png)

### Error against event rate, model

Seeded Poisson trains of 200 full-scale events (numpy's default_rng, seeds 101 to 106, written in the record), each event's peak above the idle baseline against an isolated event's (`doc/records/model_rate.csv`). The train is the current of one event into a held input, shifted and summed, driven into the pin beside the unfired array.

| corner | mean error at 0.1 / 1 / 5 Mcps (%) | rms error at 1 / 5 Mcps (%) | events within 5% at 1 / 5 Mcps |
|---|---|---|---|
| tt | -0.03 / 3.2 / 24.7 | 15.2 / 46.7 | 94% / 64% |
| ss_cold | -0.03 / 3.1 / 25.7 | 15.3 / 52.0 | 95% / 63% |
| ss_hot | -0.02 / 2.6 / 18.4 | 11.2 / 32.2 | 94% / 62% |
| ff_cold | -0.03 / 3.3 / 24.7 | 15.7 / 47.1 | 94% / 62% |
| ss_hot_bcs | -0.02 / 3.3 / 24.3 | 14.5 / 43.5 | 94% / 61% |

The channel has no pile-up rejection and no baseline restorer. Its output passes DC, so the baseline rises with the rate, and events that land on an earlier one's tail read high. Up to 0.5 Mcps at least 96% of events read within 5%. Piled-up events take the output beyond a single event's swing, where the model extrapolates.

![Error against rate at every corner](img/model_rate.png)

### Trim table, model

Peaking time (ns) and full scale (mV) of a 4 pC event at every code, with the code the model chooses marked * (`doc/records/model_trim.csv`). The model peaks 0.3 to 0.8 ns earlier than the transistors, so use the transistors' trim table above to set the code.

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 12.6 / 446 | 15.6 / 421 | 17.8 / 389 | 20.2 / 364 * | 21.6 / 353 | 24.8 / 336 | 27.6 / 322 | 29.8 / 310 |
| ss_cold | 14.9 / 520 | 18.4 / 487 | 20.8 / 446 * | 23.3 / 412 | 24.8 / 398 | 28.5 / 375 | 31.9 / 357 | 34.6 / 342 |
| ss_hot | 14.8 / 462 | 18.3 / 432 | 20.9 / 398 * | 23.7 / 370 | 25.2 / 359 | 28.5 / 339 | 31.5 / 324 | 34.0 / 310 |
| ff_cold | 10.7 / 413 | 13.2 / 394 | 15.1 / 367 | 17.2 / 345 | 18.5 / 336 | 21.4 / 322 * | 23.9 / 311 | 25.8 / 301 |
| ss_hot_bcs | 12.3 / 390 | 14.9 / 371 | 16.8 / 346 | 18.6 / 325 | 19.7 / 316 * | 22.1 / 300 | 24.8 / 288 | 27.0 / 278 |

### Noise spectrum and equivalent noise charge, transistors

`.noise` from 10 kHz to 1 GHz at ss_hot and code 2, the code chosen there, with the front end extracted (`doc/records/noise_ss_hot.csv`, `doc/records/enc_ss_hot.csv`). The equivalent noise charge is the differential output noise integrated over that band, divided by the peak output per unit charge of a 0.2 pC event at the same code.

| source | input noise at 10 MHz (pA/rtHz) | output noise (uV rms) | peak per pC (mV) | ENC (electrons / fC) |
|---|---|---|---|---|
| plain 100 pF | 16.8 | 866 | 107.0 | 50 500 / 8.10 |
| SiPM model, resistors silent | 14.5 | 529 | 95.2 | 34 700 / 5.56 |

The channel passes signal down to DC, so noise below 1 MHz reaches the output. It gives 265 uV of the 866 uV with 100 pF.

### Threshold scan, transistors

Hits of 47 seeded single pixels at 1 MHz over 40 us, counted against the threshold code at tt (`doc/records/dark_scan_tt.csv`, `doc/img/dark_scan_tt.png`; `signoff sim benches/records/records.toml dark_scan --corner tt --samples 0` at 182c3c9, then `python3 -m obelune.record_scan write`). vt is the transistor channel's, with the front end extracted. The thresholds are the DAC's transfer taken as linear between operating points at codes 0 and 63, not the discriminator's own switching, so the scan leaves out the comparator's offset and hysteresis.

| code | threshold (pixels) | hits of 47 | rate (kHz) |
|---|---|---|---|
| 2 | 0.50 | 42 | 1050 |
| 3 | 0.78 | 44 | 1100 |
| 4 | 1.05 | 8 | 200 |
| 5 | 1.32 | 3 | 75 |
| 8 | 2.14 | 1 | 25 |
| 9 and above | 2.42 and above | 0 | 0 |

The single-pixel plateau ends between 0.78 and 1.05 pixels. Code 0 sits at vt's idle level, where vt lies below the threshold half of the time and the scan reads no steps.

## Application notes

### Sensor conditions

The charge that the channel collects equals Nf·Vov(Cq + Cd) only while RL·[Cs + N(Cd||Cq)] stays well below Rq(Cq + Cd), and the readout needs a bandwidth above 1/(2π·tau_r) (thesis chapter on SiPM readout electronics, Section 3, Equations 3.9 to 3.12). With the stated sensor, and with RL set to the largest input impedance of the sign-off (29.1 Ohm at ss_hot):

    Cd||Cq           = 25 fF · 0.1 fF / 25.1 fF       = 0.0996 fF
    N(Cd||Cq)        = 3600 · 0.0996 fF               = 0.359 pF
    Cs + N(Cd||Cq)   = 10 pF + 0.359 pF               = 10.36 pF
    tau_d            = 29.1 Ohm · 10.36 pF            = 0.301 ns
    tau_r            = Rq(Cq + Cd) = 1.79 MOhm · 25.1 fF = 44.9 ns
    tau_r / tau_d    = 149
    1/(2π·tau_r)                                      = 3.54 MHz

The collection time is 149 times shorter than the recovery. The input impedance stays at or below 29.1 Ohm up to 30 MHz, 8.5 times the 3.54 MHz that the recovery needs, and the shaper's zero takes the place of the recovery pole. The impedance above 30 MHz was not measured. The regulation loop crosses over at 261 to 398 MHz with the sensor, so the impedance rises towards those frequencies.

### Peak input current

For a full-scale 4 pC event, 4 pC / 75.3 fC = 53.1 pixels fire. The slow part of the current peaks at I0 = Nf·Vov/Rq = 53.1 · 3 V / 1.79 MOhm = 89.0 uA, which equals 4 pC / tau_r. The event bench reads 88.9 to 94.6 uA at the pin over the corners, where the small rest comes from Cq. The input sink carries 160 uA (ss_cold) to 319 uA (ss_hot_bcs), so the common-gate device keeps current through the event. Two events 50 ns apart reach 114.6 to 123.0 uA. A sensor with a larger Cq passes a fast spike, and with Cq = 2 fF the pin sees 172.6 to 245.7 uA, above the 150 uA row, while the charge still reaches the output.

### Baseline, thresholds and converter ranges

The outputs idle at a negative differential voltage, the baseline, because the y pair rests below zero so that the unipolar pulse swings through both halves of each transconductor's range. A pulse rises from the baseline. Discriminator thresholds and converter ranges must therefore be set from the baseline and not from zero.

| corner | baseline (mV) | full scale at the chosen code (mV) | output at full scale (mV) |
|---|---|---|---|
| tt | -143.8 | 361.1 | 217.3 |
| ss_cold | -140.2 | 439.9 | 299.7 |
| ss_hot | -172.7 | 393.2 | 220.6 |
| ff_cold | -122.3 | 334.3 | 212.1 |
| ss_hot_bcs | -193.9 | 315.6 | 121.7 |
| ff, 85 C, 1.08 V | -171.2 (trim bench) | 301.4 | 130.2 |

Over 20 mismatch samples at tt the baseline lies at -163.7 to -129.6 mV, with a sigma of 10.3 mV. Over the corners the differential output therefore spans -194 to +300 mV, and about -225 to +331 mV with three sigma of baseline mismatch added at both ends. A channel at the limits of the port table's baseline (-320 to -80 mV) and of the full-scale window (300 to 450 mV) would span -320 to +370 mV. The idle common mode of the outputs lies at 250 to 405 mV over the corners.

One fired pixel (75.3 fC) gives about 6.8 mV at tt (361.6 mV per 4 pC at code 3), 8.3 mV at ss_cold and 5.7 mV at ff, 85 C, 1.08 V (line fits of the linearity bench). The baseline's mismatch sigma of 10.3 mV is thus about 1.5 pixels at tt, so a threshold near the single-pixel level must be set from each channel's measured baseline. The gain spread over the corners (below) must be calibrated in the same way where the charge is read in pixels.

A steady current into `in`, such as the sensor's dark current, moves the baseline upwards. The area of the event bench's pulse over its charge gives the channel's DC transimpedance, 3.37, 3.85, 3.77, 2.98 and 3.07 kOhm at tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs, so 1 uA of steady current shifts the baseline by about 3 to 4 mV. This is derived from the pulse and was not simulated as a DC current.

### Sensor bias

The testbenches set the cathode Vbd + Vov above the settled input voltage. The input sits at 259 mV (ff, 85 C, 1.08 V) to 355 mV (ss_cold). A cathode held at a fixed voltage therefore changes Vov by up to 96 mV over process, supply and temperature, which is 3.2% of 3 V and changes the sensor's charge by the same share.

### Power-up

The output swings between -387 and +37 mV while the bias lines and the common-mode loops settle, and comes within 2 mV of its idle value 7.0 to 8.1 us after the start of a 1 us supply ramp. Events and baseline readings must wait until then. The event bench fires its first event at 15 us.

`ten` is low after the logic's reset. Set it no earlier than 10 us after the supply ramp, once vt's baseline has settled: with `ten` high through the ramp, vt and vth rise together and `hit` toggles as they cross. Raising `ten` moves vt's baseline by +0.4 and then -0.6 pixel, still -0.3 pixel 3.4 us later (event deck of the sign-off run at tt, front end extracted, timing blocks schematic with obl_tdac of cbbb8b8), because the discriminator's tails then draw on the bias line of obl_tfront, so hits should be counted only about 10 us after `ten` rises. `hit` carries a 0.3 ns pulse at `ten`'s edge; clear the count after raising `ten`. The event bench raises `ten` 10.5 us after the end of a 1 us ramp (`doc/notes/timing.md`, section "Power-up").

## What the architecture gives up at 1.2 V

The input stage stacks two NMOS gate voltages, the amplifier's input device and the common-gate device, under the regulation amplifier's PMOS load. The input device is therefore wide and in weak inversion, so that its Vgs holds `in` near 0.31 V, and the load keeps 320 mV of Vsd at ss_cold. The input sink under `in` keeps only 20.8 mV above its Vdsat at ff, 85 C and 1.08 V, where the bias raises its current to 332 uA and `in` falls to 259 mV. The common-gate device's drain cannot be cascoded, since the stage has neither the room above `in` (337 mV of Vds at ss_hot_bcs) nor a bias for a cascode gate. Its output conductance lets the mirror's swing at `drain` feed back into `in`. A probe run with `drain` held by a large capacitor, recorded in the notes "Input stage" with earlier amplifier sizes (schematic, ss_hot), put this at a factor near 1.5 on the impedance at 30 MHz. The sign-off leaves 29.1 Ohm at ss_hot against the 30 Ohm row.

The mirror's PMOS copies are not cascoded either, because at 1.08 V and 85 C the copy on the n side of y keeps only about its Vdsat under vdd less the common mode. The NMOS fold and the cancellation sinks are cascoded, and the diode half of the fold sets the least idle margin, 21.0 mV at ss_cold. The copies and the transconductor outputs leave a conductance g_x at x that adds to the shaper's 2·G_2, so the zero sits at 37 to 41 ns instead of the sensor's 45 ns at the chosen codes (fits of the shaper's transfer recorded in the notes "Shaper and output buffer", schematic). The poles are placed slightly underdamped to cancel the remaining tail, which holds the tail within 3% at the chosen code but leaves -8.3 to +3.6% at code 3 and up to 13% at the outer codes.

The transconductors have about ±0.12 V a side around a common mode of 0.52·vdd (0.56 V at 1.08 V and 0.62 V at 1.2 V). A full-scale event swings yp - yn by 385 to 476 mV (code 3), so y rests at a negative baseline to use both halves of the range, and the outputs idle below zero. The least idle Vds above Vdsat of the tails, sinks and fold is 21.0 mV at ss_cold, 24.2 mV at ss_hot_bcs and 34.5 mV at ff, 85 C, 1.08 V, against 20 mV. The linearity reaches 0.94% of 300 mV at ss_cold against 1%. There the bias currents fall to about two thirds of typical while y swings furthest, so the feedback transconductor's tails come closest to running out at the peak.

The gain follows the degeneration resistors and the weak-inversion pairs' 2/gm, which grows when the bias currents fall. At code 3 the full scale spreads from 323.8 to 409.2 mV over the corners (a ratio of 1.26). The trim search widens this, because the slow corners choose a shorter code with more gain and the fast ones a longer code with less. At the chosen code the full scale spreads from 315.6 to 439.9 mV over the five corners (1.39), and from 301.4 mV at ff, 85 C, 1.08 V to 439.9 mV at ss_cold (1.46) against a window of 300 to 450 mV (1.5). The line fits of the linearity bench give 75.6 and 110.1 mV/pC at those two ends. The followers' bodies sit on vss, so their gain is 0.84 to 0.87.

The noise at 10 MHz with 100 pF is 16.9 pA/rtHz at ss_hot. It meets the 20 pA/rtHz row but not the 12 pA/rtHz stretch row, which would need a lower series noise of the regulation amplifier and quieter current sources than the 4 mW budget and the 0.3 V left for each current source allow.

## Not verified

The following was not run, or was run only in part.

- The detailed characteristics, trim tables, curves and records were not regenerated after the supply-rejecting amplifier, the front end's redraw and the shaper's re-bias. They describe the design of e8bb7e4 and 0c5a47a. The sign-off rows of the present design are in the README's results table.
- The model and noise records (`make records`) were not rerun, so their first lines still name no revision.

- Layout exists only for obl_rcg, obl_regamp and obl_mirror. obl_bias, the shaper and the buffer are simulated from their schematics with estimated wire loads.
- The sign-off extracts capacitance only. Wire resistance is checked outside the sign-off, last at a317e78, with `make zin-rc` and the noise bench of `benches/blocks/obelune_rc.toml` (figures in `doc/notes/layout.md`). The kit's antenna rules run in `make test` (`make antenna`), and so does a check that every part of N+ active lies within 20 um of a substrate tie (`make latchup`, rule LU.b), which the sign-off's deck applies only shape by shape. Density rules were not checked.
- Mismatch was run only at tt, with 20 fixed-seed samples, on the event, trim and stability benches. The input impedance, noise, headroom, linearity and spiking-sensor figures have no mismatch samples, and the range of the common-mode loops' slow path over mismatch was not read.
- Noise comes only from `.noise`, at ss_hot and code 3, on the nominal netlist. Devices are silent in transient, so no transient figure includes noise, and the noise that the common-mode path gets through mismatch was not run. ngspice has no periodic noise analysis, which the channel does not need since it has no clocked circuit.
- No common-mode current step was applied to the shaper's node pairs.
- No power-up was run with the slow path's integrating node `cs` forced to a rail. Operating points started from `cs` near either rail reached the same point (schematic, at ss_cold and ff_cold, design review section "Review of the common-mode loop change", finding M4).
- The timing figures of ss_cold and ff_cold are not in the tables above: the runs before the simulator's step was held under 10 ns stopped at hit's first edges during power-up. The sign-off run of the same configuration gives them.
- The timing branch is not drawn; obl_tfront, obl_tdac and obl_disc are simulated from their schematics.
- The whole channel was powered up with a 1 us ramp only. The 1 ms ramp was run on obl_bias alone.
- The input impedance was measured up to 30 MHz only, and the zin bench keeps no curve. The model bench fits it from 1 to 100 MHz (r0, r1, l1 in the model section) and keeps no curve either.
- The trim code was not changed while the channel runs. The trim bench starts each code from an operating point.
- Power was averaged over a transient at tt only. The supply current at the other corners is the operating point's.
- The crossings outside the locked corners ran only the zin, stability, headroom and trim benches and the bias block's operating point, in one run outside the sign-off.
- The sensor's dark current was not simulated. Event rates beyond the two pulse pairs (100 ns and 50 ns apart) were run only with the model (records).
- The model was compared with the transistors on the peak of one 4 pC event at two codes per corner, not on mismatch samples, at other charges or at the crossings. Its peaking time is 1.4 to 3.9% short.
