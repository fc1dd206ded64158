# Obelune

Obelune is a low-noise charge-readout channel for one SiPM of a PET detector chip, on IHP SG13G2 with 1.2 V sg13_lv devices only. The anode current enters a regulated common-gate (RCG) stage that holds the input near 0.31 V. A current mirror copies the stage's drain current into a fully differential gm-C biquad, whose zero cancels the sensor's 45 ns recovery pole, so every event leaves the channel as a unipolar semi-Gaussian pulse that peaks 20 ns after it starts. Two NMOS source followers drive the pulse off the block. A 3-bit code trims the peaking time, and a beta multiplier with its own start-up biases everything. A timing branch on a quarter copy of the input current marks each event with a CMOS edge on `hit`, high while the signal is above a 6-bit threshold (time over threshold).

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

The supply runs from 1.08 to 1.32 V and the temperature from -20 to 85 C. Every block is hand-written SPICE in `cells/`, one leaf a file, and the levels above the leaves (`obl_rcg_stage`, `obl_biquad`, `obl_channel`) are in `levels/`. The input stage, its regulation amplifier and the mirror are drawn by `layout/frontend.py` and simulated from their extracted layouts. The design is described in `doc/design.md`, and the review of its plan in `doc/design_review.rst`.

## Ports

| pin | direction | description |
|---|---|---|
| in | input | SiPM anode, current into the pin, held near 0.31 V (310 mV at tt, zin bench) |
| outp, outn | output | differential pulse from an idle level near -150 mV, 359 mV above it at 4 pC (tt, code 3, event bench), load 2 pF each |
| trim0, trim1, trim2 | input | peaking-time code, 1.2 V CMOS levels, code 3 untrimmed |
| hit | output | CMOS on vddd, high while the timing signal is above the threshold |
| thr0..thr5 | input | threshold code, CMOS levels on vddd, thr0 the least significant |
| ten | input | timing branch on; low turns off the discriminator and the threshold DAC |
| vdd, vss | supply | 1.08 V to 1.32 V, ground |
| vddd, vssd | supply | supply pair of the discriminator's output stage and of the logic, at vdd's level |

The outputs idle at a negative differential voltage, outp - outn within -200 mV ± 120 mV over corners and mismatch (-121 to -189 mV at the corners), because the shaper's y pair rests at a set offset so that the unipolar pulse swings through both halves of each transconductor's range. A full-scale 4 pC event rises from that baseline, so thresholds and converter ranges must be set from the baseline and not from zero. The baseline's value at each corner is printed by the event bench as `baseline_mv`.

## Results

Figures from one `signoff run signoff/obelune.toml`, the run of `make test` in `.ci/run` on a clean clone of 6317925. obl_rcg, obl_regamp and obl_mirror are simulated from their extracted layouts (capacitance only), and every other block from its schematic; the sign-off's own table labels such mixed runs "schematic". Corner ss_hot_bcs (ss, 1.08 V, 85 C, passives bcs) is the project's own. ff_hot_low is ff_cold at 85 C and 1.08 V, and ff_hot_high the same at 1.32 V. The model row compares the Verilog-A model, fitted at each corner from block runs, with the transistors.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| input impedance, largest to 30 MHz (Ohm) | at most 30 | 18.9 | 24.9 | 27.3 | 13.9 | 23.2 |
| input noise at 10 MHz, 100 pF (pA/rtHz) | at most 20 (stretch 12) | | | 18.1 | | |
| peaking time after trim (ns), chosen code | 18 to 22 | 21.2 (3) | 21.5 (2) | 21.6 (2) | 19.7 (4) | 20.5 (4) |
| trim span down, code 0 (%) | at least 35 | 41.2 | 39.2 | 40.2 | 42.1 | 37.6 |
| trim span up, code 7 (%) | at least 35 | 43.0 | 43.3 | 39.8 | 44.2 | 41.6 |
| linearity, 18 charges from 0.05 to 4 pC, chosen code (% of 300 mV) | at most 1 | | 0.90 | | | |
| full-scale output for linearity (mV) | at least 300 | | 433 | | | |
| regulation loop phase margin, SiPM source (deg) | at least 55 | 64.3 | 66.4 | 68.6 | 61.9 | 71.3 |
| common-mode loops' phase margin, worst (deg) | at least 55 | 61.7 | 62.7 | 65.6 | 58.2 | 63.0 |
| power (mW) | at most 4 | 3.69 | | | | |
| bias start-up, current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| peak input current, 4 pC (uA) | at most 150 | 92.8 | 89.5 | 90.5 | 93.9 | 90.6 |
| full-scale output, 4 pC, code 3 (mV) | 300 to 450 | 359 | 405 | 367 | 341 | 322 |
| full-scale output, 20 mismatch samples at tt, code 3 (mV) | 300 to 450 | 353 to 369 | | | | |
| full-scale output at the chosen code (mV) | 300 to 450 | 358 | 433 | 389 | 333 | 314 |
| full-scale output at the chosen code, ff_hot_low (mV) | 300 to 450 | | | | 301.5 | |
| linearity at ff_hot_low (% of 300 mV) | at most 1 | | | | 0.15 | |
| output 100 ns after the event, chosen code (% of peak) | -3 to 3 | -2.3 | -1.8 | 0.6 | 0.5 | 0.6 |
| the same at 85 C and 1.08 V, tt and ff_cold (% of peak) | -3 to 3 | -0.9 | | | 1.7 | |
| settled idle output, outp - outn (mV) | -320 to -80 | -142 | -140 | -170 | -121 | -189 |
| settled idle output, 20 mismatch samples at tt (mV) | -320 to -80 | -161 to -127 | | | | |
| settled idle output, sigma of 20 samples at tt (mV) | at most 40 | 8.1 | | | | |
| peaking time after trim, 20 mismatch samples at tt (ns) | 18 to 22 | 21.0 to 21.6 | | | | |
| common-mode loops' DC gain, least (ratio) | at least 10 | 52 | 61 | 37 | 64 | 32 |
| common-mode error of x and y, largest (mV) | at most 60 | 22 | 27 | 24 | 18 | 26 |
| common-mode error, 20 mismatch samples at tt (mV) | at most 60 | 17 to 27 | | | | |
| mirror input loop phase margin (deg) | at least 55 | 61.1 | 61.6 | 64.8 | 59.2 | 61.5 |
| least idle Vds above Vdsat, 56 devices of the shaper, CMFB, buffer and mirror (mV) | at least 20 | 49.6 | 21.6 | 35.4 | 59.0 | 22.6 |
| the same at ff_hot_low and ff_hot_high (mV) | at least 20 | | | | 27.8, 24.0 | |
| input sink above its Vdsat (mV) | at least 15 | 125 | 210 | 102 | 134 | 100 |
| the same at ff_hot_low and ff_hot_high (mV) | at least 15 | | | | 21.0, 26.0 | |
| output with a spiking sensor over the stated one | 0.95 to 1.15 | 1.04 | 1.07 | 1.03 | 1.06 | 1.06 |
| output excursion for a 10 mV, 10 ns supply step (mV) | at most 3 | 2.65 | 2.85 | 3.18 | 2.29 | 3.47 |
| model against transistors, peak of a 4 pC event, worst of three codes (%) | at most 3 | 1.32 | 1.89 | 1.54 | 0.98 | 0.33 |
| least step of the model's peaking time from code to code (% of code 3) | at least 3 | 7.2 | 7.0 | 6.7 | 7.5 | 6.1 |

The timing branch's rows, from `signoff run signoff/obelune.toml --only spec` on a clean clone of 6cbe069 (schematic of the timing blocks, front end extracted), with `ten` high from the start of the supply ramp, as the timing bench still runs it.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| hits differing from one per event of 2 pixels or more, none for 1 pixel | 0 | 0 | 0 | 0 | 0 | 0 |
| hits in a 10 us idle window | 0 | 0 | 0 | 0 | 0 | 0 |
| delay to hit at 4 pC (ns) | at most 5 | 3.39 | 4.16 | 3.95 | 2.87 | 3.33 |
| walk, 0.25 to 4 pC (ns) | at most 3 | 4.16 | 4.66 | 4.86 | 3.30 | 3.83 |
| jitter at 4 pC, estimate from .noise (ps) | at most 25 | 41.7 | 40.2 | 42.6 | 45.8 | 47.0 |
| jitter at 5 pixels, estimate from .noise (ps) | at most 250 | 171 | 167 | 185 | 155 | 195 |
| noise hits at the threshold, Rice estimate (Hz) | at most 1000 | 3e-14 | 2e-19 | 8e-16 | 2e-7 | 5e-4 |
| vt 10 us after the ramp (pixels) | at most 0.1 | 0.039 | 0.201 | 0.029 | 0.014 | 0.028 |
| DAC step (pixels) | 0.2 to 0.3 | 0.273 | 0.181 | 0.268 | 0.293 | 0.352 |
| DAC reach above code 0 (pixels) | at least 12 | 17.1 | 11.4 | 16.9 | 18.3 | 22.2 |
| kickback on the charge path's output (mV) | at most 3 | 0.019 | 0.015 | 0.014 | 0.030 | 0.018 |
| hits from +-10 mV supply steps | 0 | 0 | 0 | 0 | 0 | 0 |
| power with ten high (mW) | at most 3.85 | 3.841 | | | | |

The walk, the 4 pC jitter, the baseline's settling at ss_cold and the DAC's step and reach at the corner extremes miss and stand in `signoff/pending` with their attempts.

The configuration logic obl_ctrl (`rtl/obl_ctrl.sv`) passes its self-checking testbench and reset test in Icarus (`logic` bench: 0 failures, 0 unknown outputs, 1346 checks a run), and the kit's stock OpenROAD flow closes it at 100 MHz with 0.299 ns of slack at the slow corner and 0.099 ns at the fast one (hold), no routing violation, 310 cells and 6330 um2, and 0.061 mW at idle against 0.1 mW (`flow` bench, both at 594d8c1). With it the channel draws 3.90 mW at tt.

The drawn front end alone (`signoff run signoff/frontend.toml` in the same `.ci/run`, kind analog) passes DRC, LVS and its row, the largest input impedance of the extracted stage and mirror to 30 MHz: 18.9, 24.9, 27.3 and 13.9 Ohm at tt, ss_cold, ss_hot and ff_cold against 30. `make antenna` finds no violation of the kit's antenna rules on the three drawn blocks, and `make latchup` no part of N+ active more than 20 um from a substrate tie (LU.b). With wire resistance extracted (`make zin-rc`, outside the sign-off) the largest Zin is 19.5, 25.8, 28.4, 14.3 and 24.2 Ohm at the five corners (at a317e78), and the noise at ss_hot is 18.4 pA/rtHz against 20 (figures and runs in `doc/notes/layout.md`).

Every row of the specification is met in the sign-off run of 6317925 named above. The project's supply-step row misses at ss_hot (3.18 mV) and ss_hot_bcs (3.47 mV) against 3 mV and stands in `signoff/pending` with its attempts. The stretch noise row (18.1 against 12 pA/rtHz) gates nothing. The closest margins are the full scale at the chosen code at ff, 85 C and 1.08 V (301.5 mV against 300), the least idle Vds at ss_cold (21.6 mV against 20) and the linearity at ss_cold (0.90% against 1%).

At the chosen code the idle output is the baseline that a threshold must be set from. It is printed by the event bench as `baseline_mv`, at code 3. At ss_hot the largest noise contributions at 10 MHz are listed by the noise bench (`noise_*_pa`).

![Full-scale event at tt](doc/img/event_tt.png)

![Trim codes at tt](doc/img/trim_tt.png)

![Regulation loop gain at tt](doc/img/loop_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of the same sign-off run.

![obl_mirror as drawn](doc/img/layout_obl_mirror.png)

The drawn blocks are described in `doc/notes/layout.md`, and their pictures are drawn from the GDS by `layout/png.py` (`make layout-png`).

The architecture gives up headroom at 1.2 V. The input stage stacks two NMOS gate voltages under the regulation amplifier's load, so its input device must work in weak inversion at a low threshold, and the input node sits near 0.31 V, leaving the input sink about 20 mV above saturation at ff and 85 C. The transconductors have about ±0.12 V a side around their common mode of about 0.56 V, so the shaper's y pair rests near -180 mV to use both halves of their range, and the outputs idle below zero. The mirror cannot cascode its PMOS copies under vdd less the common mode when hot, which leaves about 28 kOhm on the n sides of the integrating nodes at ss_hot and limits the y common-mode loop there.

## Set-up and use

The project needs ngspice, OpenVAF, KLayout, Magic and netgen, Icarus Verilog and Yosys with read_slang for the logic, OpenROAD-flow-scripts in `$FLOW_HOME` for its flow, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip (`make setup` installs numpy, scipy, pytest, matplotlib and, where needed, the `klayout` module), and the machine's sign-off command `signoff` (read `signoff help`). `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

    make event    # one full-scale SiPM event through the channel at the typical corner, with its figures
    make test     # pytest of the measurements, the layout, its antenna rules and its substrate ties, then signoff run on every configuration in signoff/

`make sim BENCH=zin CORNER=ss_cold` runs one bench at one corner, and `make crossings` runs the shortest benches at the crossings of the specification's ranges that the locked corners leave out. `make flow` runs the kit's stock OpenROAD flow on obl_ctrl into `build/flow/` and `make flow-png` draws its layout. `make layout` draws the front end into `build/gds/`, and `make model` compiles the channel's Verilog-A model into `build/model/`. `make records` writes the records that are too long for the sign-off (linearity, error against rate and the trim table from the model at every corner, the noise spectrum and equivalent noise charge from the transistors, and the threshold scan of single-pixel dark counts at tt from the transistors' vt) into `doc/records/`. The datasheet is `doc/datasheet.md`. Both commands first run `make setup`, which installs numpy, scipy, pytest and matplotlib with pip, and the `klayout` module where neither `$PYTHON_EXE` nor `python3` has it. `.ci/run` installs only make where it is missing, and runs `make test`.

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf subcircuits, one a file |
| levels | rcg stage, biquad and channel, which benches include |
| benches | ngspice decks, the SiPM model (a bench fixture, not IP); design-time block benches in benches/blocks, the model's block runs in benches/model, the records' benches in benches/records |
| layout | the klayout.db script of the drawn front end and its pictures |
| obelune | measurements in Python, run after the decks, the model's fit and its command bench, the record generators |
| model | the channel's Verilog-A model for OpenVAF |
| rtl | the configuration logic obl_ctrl in SystemVerilog |
| flow | the OpenROAD flow's settings, constraints and scripts for obl_ctrl |
| tests | pytest cases, planted faults, test inputs, the logic's testbenches in tests/logic |
| signoff | configuration, the locked limits and the pending list |
| doc | datasheet, design description, review table, notes on design failures, records and their plots |
