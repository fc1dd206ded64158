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

The supply runs from 1.08 to 1.32 V and the temperature from -20 to 85 C. Every block is hand-written SPICE in `cells/`, one leaf a file, and the levels above the leaves (`obl_rcg_stage`, `obl_biquad`, `obl_channel`) are in `levels/`. The design is described in `doc/design.md`, and the review of its plan in `doc/design_review.rst`.

## Ports

| pin | direction | description |
|---|---|---|
| in | input | SiPM anode, current into the pin, held near 0.31 V (310 mV at tt, zin bench) |
| outp, outn | output | differential pulse from an idle level of -200 mV, 374 mV above it at 4 pC (tt, code 3, event bench, schematic), load 2 pF each, common mode 0.21 to 0.27 V (event bench, `out_cm_mv`) |
| trim0, trim1, trim2 | input | peaking-time code, 1.2 V CMOS levels, code 3 untrimmed |
| vdd, vss | supply | 1.08 V to 1.32 V, ground |

The outputs idle at a negative differential voltage, outp - outn = -200 mV within 120 mV over corners and mismatch, because the shaper's y pair rests at a set offset so that the unipolar pulse swings through both halves of each transconductor's range. A full-scale 4 pC event rises from that baseline, so thresholds and converter ranges must be set from the baseline and not from zero. The baseline's value at each corner is printed by the event bench as `baseline_mv`.

## Results

Figures from `signoff run signoff/obelune.toml` (the run of `make test`), on the schematic with the kit's corner models. No block is drawn yet, so no figure comes from an extracted layout. The model row has no model yet.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| input impedance, largest to 30 MHz (Ohm) | at most 30 | 17.6 | 23.9 | 27.1 | 11.7 |
| input noise at 10 MHz, 100 pF (pA/rtHz) | at most 20 (stretch 12) | | | 16.9 | |
| peaking time after trim (ns) | 18 to 22 | 19.0 (code 3) | 18.7 (code 2) | 21.4 (code 3) | 20.1 (code 4) |
| peaking time untrimmed, code 3 (ns) | reported | 19.0 | 21.5 | 21.4 | 16.5 |
| trim span down, code 0 (%) | at least 35 | 44.1 | 36.6 | 42.6 | 44.9 |
| trim span up, code 7 (%) | at least 35 | 63.5 | 64.0 | 56.9 | 65.2 |
| linearity, 0.25 to 4 pC (% of full scale) | at most 1 | | 0.36 | | |
| full-scale output for linearity (mV) | at least 300 | | 402 | | |
| regulation loop phase margin, SiPM source (deg) | at least 55 | 63.0 | 65.4 | 68.4 | 58.8 |
| regulation loop phase margin, 100 pF source (deg) | printed | 61.1 | 60.7 | 64.3 | 58.5 |
| common-mode loop phase margin, worst (deg) | at least 55 | 60.2 | 60.0 | 71.6 | 55.2 |
| power (mW) | at most 4 | 2.97 | | | |
| bias start-up, current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| peak input current, 4 pC (uA) | at most 150 | 92.5 | 86.2 | 88.6 | 95.1 |
| full-scale output, 4 pC, code 3 (mV) | 300 to 450 | 374 | 406 | 361 | 362 |
| full-scale output, 20 mismatch samples at tt (mV) | 300 to 450 | 352 to 385 | | | |
| idle output, outp - outn (mV) | -320 to -80 | -209 | -156 | -199 | -200 |
| idle output, 20 mismatch samples at tt (mV) | -320 to -80 | -287 to -133 | | | |
| input sink above its Vdsat (mV) | at least 15 | 125 | 212 | 102 | 134 |
| input sink above its Vdsat at ff, 85 C, 1.08 V and 1.32 V (mV) | at least 15 | | | | 20.8, 25.3 |
| output with a spiking sensor over the stated one | 0.95 to 1.15 | 1.07 | 1.11 | 1.05 | 1.08 |
| model against transistors (%) | at most 3 | not built | | | |

The rows on the idle output, the input sink and the spiking sensor are the project's own, from the second review of the plan (`doc/design_review.rst`). Every limit of the specification is met on the schematic except the stretch noise row (16.9 pA/rtHz against 12), which gates nothing, and the model row, whose model is not built. What is not built or not met is listed in `signoff/pending`, which `.ci/run` prints.

At ss_hot the largest noise contributions at 10 MHz, input-referred, are the regulation amplifier (10.1 pA/rtHz), the mirror (10.0), the input sink (6.2), the shaper (5.0) and the bias (4.4) (noise bench, schematic).

![Full-scale event at tt](doc/img/event_tt.png)

![Trim codes at tt](doc/img/trim_tt.png)

![Regulation loop gain at tt](doc/img/loop_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of the same sign-off run.

The architecture gives up headroom at 1.2 V. The input stage stacks two NMOS gate voltages under the regulation amplifier's load, so its input device must work in weak inversion at a low threshold, and the input node sits near 0.31 V, leaving the input sink about 20 mV above saturation at ff and 85 C. The transconductors have about ±0.12 V a side around their 0.65 V common mode, so the shaper's y pair rests at -230 mV to use both halves of their range, and the outputs idle below zero. The mirror cannot cascode its PMOS copies under vdd - vcm at ss_hot, which leaves 27 to 77 kOhm on the n sides of the integrating nodes (mirror_ac block bench, schematic, doc/notes/mirror.md).

## Set-up and use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the machine's sign-off command `signoff` (read `signoff help`). `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up and the work:

    make event    # one full-scale SiPM event through the channel at the typical corner, with its figures
    make test     # pytest of the measurements, then signoff run on every configuration in signoff/

`make sim BENCH=zin CORNER=ss_cold` runs one bench at one corner, and `make crossings` runs the shortest benches at the crossings of the specification's ranges that the locked corners leave out. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf subcircuits, one a file |
| levels | rcg stage, biquad and channel, which benches include |
| benches | ngspice decks, the SiPM model (a bench fixture, not IP) |
| obelune | measurements in Python, run after the decks |
| tests | pytest cases, planted faults, test inputs |
| signoff | configuration, the locked limits and the pending list |
| doc | design description, review table, notes on design failures |
