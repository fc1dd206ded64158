# Channel integration

The leaves were first designed on block benches (`benches/blocks/blocks.toml`) and then joined in `levels/obl_channel.sp`. The failures below were met when the blocks first ran together. Each figure is from the schematic, with the bench and corner named.

## Design failures

| failure | cause | fix |
|---|---|---|
| cancellation sinks carried 269 uA instead of 190 uA (mirror dev bench, tt) | the bias lines are diodes of one 2 um finger, and wider fingers carry about 1.4 times the current per um | every device on a bias line uses fingers of the line diode's width, 2 um for NMOS and 4 um for PMOS |
| mirror transfer peaked 1.76 times near 130 MHz (mirror dev bench, tt) | the follower that shifts the PMOS input's gate adds a pole to the diode loop, against a 2.5 pF gate node | shorter PMOS units and a bypass capacitor from `drain` to the gate node |
| full-scale peak 306 mV at tt, 293 mV at ss_hot (event) | the mirror loaded each integrating node with about 14 kOhm, which moved the zero and cut the gain | cascoded NMOS fold and sinks, longer PMOS units (doc/notes/mirror.md): 381 mV at tt |
| y rested at -143 mV and x at -112 mV (event, tt) | offsets sized from the shaper's bench, where the integrating nodes saw ideal sources | offsets tuned in the channel from an operating-point sweep of the two offset currents |
| sink current 204 uA at 4 us after power-up, 239 uA settled (event, tt) | the input sink's gate filter (0.4 us) and the bias line filters settle for about 3 us after the bias starts | the event fires at 6 us after the start of the supply ramp |
| regulation loop margin with the sensor 49.9 deg at ff_cold (stability) | the 4.5 pF mirror bypass made `drain` a low impedance for the common-gate device, which raised the loop's crossover from 250 to 400 MHz | bypass reduced to 1.1 pF: 57.5 deg with the sensor, about 58 deg with 100 pF at ff_cold |
| trim span down 28.5% at ss_cold (trim) | the longer mirror units and cascodes added capacitance at x and y, so code 0 kept more than 40% of the capacitance of code 3 | fixed trim capacitance cut from one unit to about a quarter of a unit, units enlarged to keep code 3: 36.4% at ss_cold |
| cmfb margin 45.8 deg at ff_cold with no fixed trim capacitance (stability) | at code 0 the integrating nodes carried only their parasitics, and the common-mode loop's crossover neared the `cmc` pole | a quarter unit of fixed capacitance kept: 55.2 deg at ff_cold |
| common-mode error of y -137 mV at ss_hot with 40 kOhm cmfb degeneration (stability) | the lower common-mode loop gain against the mirror's common-mode current | degeneration kept at 20 kOhm; the margin at code 0 comes from the fixed trim capacitance instead |

## Input impedance at ss_hot

The largest |Zin| up to 30 MHz reaches 31.7 Ohm at ss_hot (zin bench, schematic) against the row's 30 Ohm. It sits at the top of the band, where the regulation amplifier's gain has fallen. Attempts so far, each at ss_hot for Zin and at ff_cold for the phase margin (stability bench):

| attempt | Zin at ss_hot (Ohm) | margin with the sensor at ff_cold (deg) | margin with 100 pF at ff_cold (deg) |
|---|---|---|---|
| as built: compensation 1.7 kOhm, mirror bypass 1.1 pF | 31.7 | 57.5 | 58.0 |
| compensation resistor 2.0 kOhm | 28.9 | 54.2 | 57.5 |
| compensation resistor 2.4 kOhm | 26.4 | 51.5 | 55.8 |
| common-gate device 300 um or 340 um wide | 31.5 | 58.5, 59.5 | 56.5, 54.3 |
| mirror bypass 4.5 pF | 29.0 | 49.9 | 70.0 |

Each lever that lowers Zin at 30 MHz also raises the loop's crossover with the sensor, where the phase margin row binds. The row stays in `signoff/pending` until a compensation with more phase at the crossover is found.

## Testbench failures met with the extracted front end

| failure | cause | fix |
|---|---|---|
| headroom and event_spike stopped with "no such device" | the extracted netlist of a drawn block numbers its devices afresh (one a finger) | those devices are read from replicas outside the channel whose terminals follow the drawn devices' nets; a pytest checks each replica's size and nets against its cell |
| noise post stopped on two total noise vectors for one block | the extraction adds bare resistors (rfloat) directly in the block | bare elements are kept apart, and the common-gate fingers are told from the sink's by their gate net in the run's netlist |
| event bench without a result for mismatch sample 18 | an operating point from scratch did not converge on the extracted mirror | the cathode is set from a first power-up, and the event runs from a second |
| event bench at 74 s a run | fine steps over the whole 15 us of settling | a breakpoint source outside the channel keeps fine steps over the pulses only (within 0.03% of a fixed 0.2 ns step at tt) |

