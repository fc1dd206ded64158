# Obelune

Obelune is a low-noise charge-readout channel for one SiPM of a PET detector chip, on IHP SG13G2 with 1.2 V sg13_lv devices only. The anode current enters a regulated common-gate (RCG) stage that holds the input near 0.30 V. A current mirror copies the stage's drain current into a fully differential gm-C biquad, whose zero cancels the sensor's 45 ns recovery pole, so every event leaves the channel as a unipolar semi-Gaussian pulse that peaks 20 ns after it starts. Two NMOS source followers drive the pulse off the block. A 3-bit code trims the peaking time, and a beta multiplier with its own start-up biases everything.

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
| in | input | SiPM anode, current into the pin, held near 0.30 V (299 mV at tt) |
| outp, outn | output | differential pulse, load 2 pF each, common mode near 0.2 V |
| trim0, trim1, trim2 | input | peaking-time code, 1.2 V CMOS levels, code 3 untrimmed |
| vdd, vss | supply | 1.08 V to 1.32 V, ground |

The outputs idle at a negative differential voltage (outp - outn near -200 mV at tt), because the shaper's y pair rests at a set offset so that the unipolar pulse swings through both halves of each transconductor's range. A full-scale 4 pC event rises from that baseline, so thresholds and converter ranges must be set from the baseline and not from zero. The baseline's value at each corner is printed by the event bench as `baseline_mv`.

## Results

RESULTS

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
