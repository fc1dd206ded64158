# Obelune

Obelune is a low-noise charge-readout channel for one SiPM of a PET detector chip, on IHP SG13G2 with 1.2 V sg13_lv devices only. The anode current enters a regulated common-gate (RCG) stage that holds the input near 0.31 V. A current mirror copies the stage's drain current into a fully differential gm-C biquad, whose zero cancels the sensor's 45 ns recovery pole, so every event leaves the channel as a unipolar semi-Gaussian pulse that peaks 20 ns after it starts. Two NMOS source followers drive the pulse off the block. A 3-bit code trims the peaking time, and a beta multiplier with its own start-up biases everything.

```
 SiPM   in    +-----------+ drain +------------+ x, y +--------------+ y  +------------+
 anode --o----| obl_rcg + |------>| obl_mirror |----->|  obl_biquad  |--->| obl_buffer |--> outp, outn
              | obl_regamp|       | k = 0.75   |      | gm-C, trim   |    | NMOS SF x2 |
              +-----------+       +------------+      +--------------+    +------------+
                    ^                   ^                    ^                  ^
                    +-------------------+---- obl_bias ------+------------------+
```

The supply runs from 1.08 to 1.32 V and the temperature from -20 to 85 C. Every block is hand-written SPICE in `cells/`, one leaf a file, and the levels above the leaves (`obl_rcg_stage`, `obl_biquad`, `obl_channel`) are in `levels/`. The input stage, its regulation amplifier and the mirror are drawn by `layout/frontend.py` and simulated from their extracted layouts. The design is described in `doc/design.md`, and the review of its plan in `doc/design_review.rst`.

## Ports

| pin | direction | description |
|---|---|---|
| in | input | SiPM anode, current into the pin, held near 0.31 V (310 mV at tt, zin bench) |
| outp, outn | output | differential pulse from an idle level near -150 mV, 364 mV above it at 4 pC (tt, code 3, event bench), load 2 pF each |
| trim0, trim1, trim2 | input | peaking-time code, 1.2 V CMOS levels, code 3 untrimmed |
| vdd, vss | supply | 1.08 V to 1.32 V, ground |

The outputs idle at a negative differential voltage, outp - outn within -200 mV ± 120 mV over corners and mismatch (-129 to -200 mV at the corners), because the shaper's y pair rests at a set offset so that the unipolar pulse swings through both halves of each transconductor's range. A full-scale 4 pC event rises from that baseline, so thresholds and converter ranges must be set from the baseline and not from zero. The baseline's value at each corner is printed by the event bench as `baseline_mv`.

## Results

Figures from one `signoff run signoff/obelune.toml` (the run of `make test`) on the final cells. obl_rcg, obl_regamp and obl_mirror are simulated from their extracted layouts (capacitance only), and every other block from its schematic; the sign-off's own table labels such mixed runs "schematic". Corner ss_hot_bcs (ss, 1.08 V, 85 C, passives bcs) is the project's own. ff_hot_low is ff_cold at 85 C and 1.08 V. The model row has no model yet.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| input impedance, largest to 30 MHz (Ohm) | at most 30 | 18.1 | 24.7 | 27.7 | 12.1 | 21.5 |
| input noise at 10 MHz, 100 pF (pA/rtHz) | at most 20 (stretch 12) | | | 17.1 | | |
| peaking time after trim (ns), chosen code | 18 to 22 | 21.4 (3) | 21.3 (2) | 21.1 (2) | 20.0 (4) | 19.9 (4) |
| trim span down, code 0 (%) | at least 35 | 41.9 | 38.3 | 40.1 | 43.1 | 36.5 |
| trim span up, code 7 (%) | at least 35 | 41.9 | 43.2 | 40.2 | 41.7 | 42.8 |
| linearity, 0.25 to 4 pC, chosen code (% of 300 mV) | at most 1 | | 0.80 | | | |
| full-scale output for linearity (mV) | at least 300 | | 443 | | | |
| regulation loop phase margin, SiPM source (deg) | at least 55 | 63.9 | 66.1 | 69.2 | 59.9 | 71.9 |
| common-mode loops' phase margin, worst (deg) | at least 55 | 61.4 | 61.8 | 66.4 | 57.7 | 68.6 |
| power (mW) | at most 4 | 3.47 | | | | |
| bias start-up, current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| peak input current, 4 pC (uA) | at most 150 | 92.8 | 89.0 | 89.7 | 94.8 | 90.5 |
| full-scale output, 4 pC, code 3 (mV) | 300 to 450 | 364 | 411 | 367 | 344 | 313 |
| full-scale output, 20 mismatch samples at tt, code 3 (mV) | 300 to 450 | 358 to 373 | | | | |
| full-scale output at the chosen code (mV) | 300 to 450 | 363 | 442 | 391 | 337 | 305 |
| full-scale output at the chosen code, ff_hot_low (mV) | 300 to 450 | | | | 300.5 | |
| linearity at ff_hot_low (% of 300 mV) | at most 1 | | | | 0.18 | |
| output 100 ns after the event, chosen code (% of peak) | -3 to 3 | -2.5 | -1.7 | 1.4 | 0.3 | 2.7 |
| settled idle output, outp - outn (mV) | -320 to -80 | -151 | -145 | -180 | -129 | -200 |
| settled idle output, 20 mismatch samples at tt (mV) | -320 to -80 | -164 to -141 | | | | |
| settled idle output, sigma of 20 samples at tt (mV) | at most 40 | 6.0 | | | | |
| peaking time after trim, 20 mismatch samples at tt (ns) | 18 to 22 | 18.5 to 21.5 | | | | |
| common-mode loops' DC gain, least (ratio) | at least 10 | 8.6 | 8.5 | 5.7 | 10.1 | 3.5 |
| common-mode error of x and y, largest (mV) | at most 60 | 27 | 22 | 48 | 29 | 61 |
| common-mode error, 20 mismatch samples at tt (mV) | at most 60 | 18 to 34 | | | | |
| mirror input loop phase margin (deg) | at least 55 | 58.8 | 58.3 | 62.3 | 57.8 | 59.1 |
| least idle Vds above Vdsat, shaper, buffer, mirror (mV) | at least 20 | 44.0 | 20.8 | 37.4 | 48.9 | 39.1 |
| least idle Vds above Vdsat at ff, 85 C, 1.08 V and 1.32 V (mV) | at least 20 | | | | 34.2, 47.3 | |
| input sink above its Vdsat (mV) | at least 15 | 125 | 212 | 102 | 134 | 101 |
| input sink above its Vdsat at ff, 85 C, 1.08 V and 1.32 V (mV) | at least 15 | | | | 20.8, 25.3 | |
| output with a spiking sensor over the stated one | 0.95 to 1.15 | 1.04 | 1.07 | 1.03 | 1.05 | 1.07 |
| model against transistors (%) | at most 3 | not built | | | | |

The drawn front end alone (`signoff run signoff/frontend.toml`, kind analog) passes DRC, LVS and its row, the largest input impedance of the extracted stage and mirror to 30 MHz: 18.1, 24.7, 27.7 and 12.1 Ohm at tt, ss_cold, ss_hot and ff_cold against 30.

Every row of the specification is met. Unmet, and listed in `signoff/pending` with their attempts, are two rows of the project's own: the y common-mode loop's DC gain (3.5 to 10.1 against 10) and the common-mode error of x at ss_hot_bcs (61.1 mV against 60). The stretch noise row (17.1 against 12 pA/rtHz) gates nothing, and the model row waits for the model.

At the chosen code the idle output is the baseline that a threshold must be set from. It is printed by the event bench as `baseline_mv`, at code 3. At ss_hot the largest noise contributions at 10 MHz are listed by the noise bench (`noise_*_pa`).

![Full-scale event at tt](doc/img/event_tt.png)

![Trim codes at tt](doc/img/trim_tt.png)

![Regulation loop gain at tt](doc/img/loop_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of the same sign-off run.

![obl_mirror as drawn](doc/img/layout_obl_mirror.png)

The drawn blocks are described in `doc/notes/layout.md`, and their pictures are drawn from the GDS by `layout/png.py` (`make layout-png`).

The architecture gives up headroom at 1.2 V. The input stage stacks two NMOS gate voltages under the regulation amplifier's load, so its input device must work in weak inversion at a low threshold, and the input node sits near 0.31 V, leaving the input sink about 20 mV above saturation at ff and 85 C. The transconductors have about ±0.12 V a side around their common mode of about 0.56 V, so the shaper's y pair rests near -180 mV to use both halves of their range, and the outputs idle below zero. The mirror cannot cascode its PMOS copies under vdd less the common mode when hot, which leaves about 28 kOhm on the n sides of the integrating nodes at ss_hot and limits the y common-mode loop there.

## Set-up and use

The project needs ngspice, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, a Python with the `klayout` module for the layout script (`$PYTHON_EXE`, or `pip install klayout`), and the machine's sign-off command `signoff` (read `signoff help`). `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

    make event    # one full-scale SiPM event through the channel at the typical corner, with its figures
    make test     # pytest of the measurements, the layout, then signoff run on every configuration in signoff/

`make sim BENCH=zin CORNER=ss_cold` runs one bench at one corner, and `make crossings` runs the shortest benches at the crossings of the specification's ranges that the locked corners leave out. `make layout` draws the front end into `build/gds/`. `.ci/run` installs the Python packages, the `klayout` module where the machine's Python lacks it, and runs `make test`.

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf subcircuits, one a file |
| levels | rcg stage, biquad and channel, which benches include |
| benches | ngspice decks, the SiPM model (a bench fixture, not IP); design-time block benches in benches/blocks |
| layout | the klayout.db script of the drawn front end and its pictures |
| obelune | measurements in Python, run after the decks |
| tests | pytest cases, planted faults, test inputs |
| signoff | configuration, the locked limits and the pending list |
| doc | design description, review table, notes on design failures |
