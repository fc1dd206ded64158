# Mixed deck: obl_ctrl beside the channel

The bench `cosim` (`benches/cosim.sp`) runs obl_ctrl in ngspice's d_cosim with Icarus beside the transistor channel of `levels/obl_channel.sp`, with the SiPM model as source. The logic writes the channel's configuration through the kit's standard cells and counts the channel's hits, so the deck checks the configuration path, the count and the read-back at every corner.

## Bridges

No ideal source drives a pin of the channel, and none sits between the logic and the channel. Each configuration pin is driven by an output stage of the kit's cells, and `hit` is loaded by a real input gate.

| path | from | through | to |
|---|---|---|---|
| trim0..trim2, thr0..thr5, ten | d_cosim's outputs | dac_bridge (0 to vddd, 1 ns edges) into two sg13g2_inv_1 in series on vddd/vssd, 10 fF of wire | the channel's pins |
| sdo | d_cosim's output | the same buffer, 20 fF of wire | the post, which samples it |
| hit | the channel's pin, 10 fF of wire | one sg13g2_inv_1 on vddd/vssd as the input gate, adc_bridge at vddd/2 | d_cosim, inverted back at its port |
| code to write | dc levels of the chosen code | adc_bridge | the bench's serial master |

The adc_bridge has one threshold (in_low equal to in_high), so it never passes an unknown state: Verilog counts 0 to x and x to 1 as two rising edges of `hit`. The buffers' inverters draw their edges from vddd, which the discriminator's output stage shares.

The clock (100 MHz, free-running), the reset and the serial master (`sclk` at clk/4, `sdi`, `sle`) run inside the logic's simulation, in the bench module `cosim_logic` (`benches/cosim_logic.sv`), which wraps obl_ctrl. Its ports are d_cosim's two vectors: `hit` and the code to write in, `sdo`, `trim`, `thr` and `ten` out. Through d_cosim each of their edges is an event at which ngspice stops and restarts with short steps, about 24 time points an edge on this channel at about 35 ms a time point. With every serial pin bridged through input gates the deck took 263 s at tt, 4450 of its 7082 time points in the two frames, and with the clock bridged as well 150 s a simulated microsecond. `cosim_logic` writes the serial pins to `cosim.vcd`, from which the post takes the edges of `sclk` and the bits of `sdi`.

## Sequence

The control section first finds the threshold code as the timing bench does (`benches/threshold.inc`, codes 0 and 63 in two operating points and the transimpedance at 3 MHz), with ideal levels on the buffers' inputs in place of the logic. It then loads the logic (`alterparam search = 0` and `reset`), since a d_cosim instance runs its Icarus simulation only once in a process. The transient starts from an operating point with the supplies up, since the timing bench reads the power-up. The schedule is written by `python3 -m obelune.cosim stimulus` into `benches/cosim_stimulus.inc` and `benches/cosim_schedule.svh`, and a pytest checks that both are current.

| time (us) | step |
|---|---|
| 0 | operating point with the logic's outputs at zero |
| 0.0225 to 0.0625 | rst_n asserted, then released |
| 0.2025 to 1.5025 | first frame: writes trim 3, code 63, ten and cen high (0x07FB); reads count 0 and 0x01FB |
| 3.5025 to 4.8025 | second frame: writes trim 3, the code, ten and cen high; reads 0x07FB back |
| 8.0025 | sle low for 100 ns: the count since ten's rise is latched and cleared |
| 8.5 to 13.5 | 2 pixels, 3 pixels, 5 pixels, 0.25 pC, 1 pC, 4 pC, 1 us apart |
| 14.5025 | sle low for 100 ns: the count of the events is latched |
| 14.7025 to 16.0025 | third frame: reads the count and the word |

The post (`python3 -m obelune.post cosim`) samples `sdi` in the logic's waveform and `sdo` at the buffer's output in the deck's waveform at the rising edges of `sclk`, and prints:

| figure | meaning |
|---|---|
| count, events | count read in the third frame, events fired |
| count_errors | the difference of the two |
| readback_errors | bits read back in the second and third frames that differ from the words written in the first and second |
| reset_errors | bits of the first frame's read-out that differ from count 0 and the reset word |
| pin_errors | channel pins at the wrong level before the first latch, 200 ns after each writing latch and before the third frame |
| hit_edges, hits_LABEL | rising edges of the channel's `hit` between the two latch pulses, and after each event |
| enable_hits | rising edges of `hit` between the first frame's latch and the clearing pulse |
| theta_LABEL_mv | vt less vth over 200 ns before each event |

The deck prints `cpu_s`, the processor time of the whole ngspice run with the code search, read from the process by `python3 -m obelune.cosim cpu`.

## Results

`signoff sim signoff/obelune.toml cosim --corner C --samples 0` at 995d8b9 (two corners at a time with `-j 2`), rtl/obl_ctrl.sv as of 6b19471 of the logic, untracked here. The drawn front end is extracted (capacitance only), every other block is simulated from its schematic. CPU times are from a shared machine with two runs at once. At 932d241, which adds the check of the search's operating point, tt gives the same figures in 74.2 s.

| figure | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| threshold code | 6 | 8 | 6 | 5 | 4 |
| count, events | 6, 6 | 6, 6 | 6, 6 | 6, 6 | 6, 6 |
| count_errors | 0 | 0 | 0 | 0 | 0 |
| readback_errors | 0 | 0 | 0 | 0 | 0 |
| reset_errors, pin_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| hit_edges between the latches | 6 | 6 | 6 | 6 | 6 |
| enable_hits | 2 | 1 | 1 | 2 | 1 |
| vt less vth before the 2-pixel event (mV) | 14.36 | 14.67 | 16.20 | 11.37 | 10.53 |
| cpu_s | 87.1 | 92.2 | 107.9 | 99.1 | 77.5 |

At a18432a, which buffers `sdo` into the deck and turns the branch on at code 63 before writing the code, tt, ss_cold and ss_hot give count 6 of 6 and no readback, reset or pin errors (cpu_s 127.5, 120.0 and 142.9 with two runs at once), and ff_cold stops at 11.56 us, step too small, 60 ns into the 0.25 pC event. ss_hot_bcs has not been run at that revision.

## Known limits

- At a18432a the transient stops at ff_cold during the 0.25 pC event with steps of at most 10 ns; 995d8b9 ran through there.

- When ten rises, vt moves by under a pixel and settles over some microseconds, and `hit` can carry a short pulse at ten's edge (enable_hits 1 at ff_cold, 0 at the other corners, with obl_tdac of cbbb8b8; below). A frame that sets ten and cen together may count it, so the count must be cleared by a latch once the branch has settled; the datasheet's section "Power-up" gives the settling.
- Held low from time zero, rst_n gives Icarus no falling edge, so the toggle flop on `hit`, which has no other clock, stays unknown, and the count then grows on every clock (909 after 9 us). The bench asserts the reset with an edge at 22.5 ns; the logic's own benches do not cover a reset held from time zero.
- The clock, the reset and the serial pins do not pass through bridges (section "Bridges").

## Design failures

| failure | cause | fix |
|---|---|---|
| the transient stopped with "This VVP simulation has already run and can not be reused" | the operating points of the code search ran the d_cosim instance, whose Icarus simulation runs only once in a process | the search runs on a variant of the deck without the logic (`.if (search == 1)`), then `alterparam` and `reset` load the logic for the transient |
| 0.3 us of the deck took 57 s at tt | XSPICE devices set trtol to 1, and each edge of a bridged 100 MHz clock cost about 24 time points | `set xtrtol = 7`, ngspice's default, and the clock inside the logic's simulation |
| 263 s at tt with the clock inside | each bridged serial edge cost about 24 time points, 4450 of 7082 in the two frames | the serial master inside the logic's simulation as well: 87 s |
| count 909 for 6 events at tt | rst_n low from time zero left the toggle flop on `hit` unknown | rst_n asserted by an edge |
| count 8 for 6 events at tt | ten's rise fired `hit` twice, and cen was already high | a latch pulse clears the count before the events |
| the 2-pixel event gave no hit at tt, 2 us after ten's rise | vt lay 23.5 mV above vth, 2.7 pixels, while it settled after ten's rise | the events start 7 us after ten's rise, smallest first |
| the transient stopped at ss_cold at 2.34 us, step too small | with a 20 ns step, hit's slow fall after ten's rise | steps of at most 10 ns |
| the transient stopped at ss_hot at 2.53 us, step too small, once `sdo` was buffered into the deck | with a 10 ns step, the same slow fall of `hit`, which ten's rise at the code causes | the first frame turns the branch on at code 63, where vth stays far below vt, and a second frame writes the code |

## Threshold scan record

`make records-scan` runs `benches/records/dark_scan.sp` at tt: the channel's transistors (front end extracted) with ten high and code 63, and a train of 47 single fired pixels over 40 us, Poisson at 1 MHz with seed 20251224 (`benches/records/dark_train.inc`, written by `python3 -m obelune.record_scan train`). `python3 -m obelune.record_scan write` then counts, for each code, the falls of the transient's vt below vt's rest less the code's threshold, re-armed once vt has risen one DAC step above it, as the discriminator's hysteresis does. The thresholds are the DAC's transfer taken linear between the deck's operating points at codes 0 and 63 (-0.39 and 149.15 mV, pixel 8.68 mV), not the dac bench's transient and not the discriminator's own response, and ngspice's devices are silent in the transient, so the scan has no noise hits. The table is `doc/records/dark_scan_tt.csv` and the plot `doc/img/dark_scan_tt.png`.

| threshold (pixels) | hits of 47 | rate (kHz) |
|---|---|---|
| 0.50 to 0.78 (codes 2 and 3) | 42, 44 | 1050, 1100 |
| 1.05 (code 4) | 8 | 200 |
| 1.32 to 1.87 (codes 5 to 7) | 3 to 2 | 75 to 50 |
| 2.14 (code 8) | 1 | 25 |
| 2.42 and above | 0 | 0 |

The plateau of single pixels ends between 0.78 and 1.05 pixels, close to the single pixel's peak of about 1.1 pixels at vt. Code 0 lies 0.05 pixel above vt's rest, so vt sits below it 53% of the time, and code 1 within one step of the rest counts 29, since vt seldom rises a step above it to re-arm. With 47 counts a rate carries about 15% of statistical error.

## Pacers and the stop at tt

With the frame's first rise of `sclk` moved to 40 ns after `sle`'s fall, as the gated serial synchronisers of obl_ctrl require, and 2 ns pacers over each event (150 to 200 breakpoints from 10 ns before it), `signoff sim signoff/obelune.toml cosim --corner tt,ff_cold -j 2 --samples 0` ran ff_cold through (count 6 of 6, read-back, reset and pin errors 0, 393 CPU s on a machine loaded with other runs) and stopped tt with "Timestep too small" at 1.64 us, where `hit` rises as `ten` turns on at code 63. That stop came from the slow fall of `hit` after vth's overshoot at ten's rise, which obl_tdac of cbbb8b8 removes (the table at the end of this note).

In the sign-off run of a6abc52 (`.ci/run` on a clean clone) the deck counted 6 of 6 events with no read-back error at ss_cold, ss_hot, ff_cold and ss_hot_bcs, and stopped at tt at 1.64 us as above. The pacers cost the budget: the deck took 391 to 591 CPU seconds a corner there, against the plan's 180, on a machine also running other sign-off runs. A pacer that covers only the first nanoseconds of each hit edge, or fewer events, would bring it back; neither was run.

With obl_tdac of cbbb8b8, whose replica and reference no longer pull pb_t down when `ten` rises, vth no longer overshoots above vt at ten's rise and the slow fall of `hit` that stopped tt is gone. `signoff sim signoff/obelune.toml cosim --corner tt --samples 0` and `--corner ss_cold,ss_hot,ff_cold,ss_hot_bcs --samples 0 -j 4`, front end extracted, other blocks schematic, ran every corner through:

| figure | tt | ss_cold | ss_hot | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| threshold code | 6 | 8 | 6 | 5 | 4 |
| count, events | 6, 6 | 6, 6 | 6, 6 | 6, 6 | 6, 6 |
| count_errors, readback_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| reset_errors, pin_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| enable_hits | 0 | 0 | 0 | 1 | 0 |
| cpu_s | 298.1 | 305.9 | 319.4 | 305.8 | 303.2 |

The CPU times were taken with eight runs at once on the machine's eight cores. In the sign-off run of `.ci/run` on a clean clone of 804cb33 the deck gave the same counts and no errors at the five corners in 412, 409, 400, 365 and 322 CPU seconds (tt, ss_cold, ss_hot, ff_cold, ss_hot_bcs), above the plan's 180 s a corner, for the pacers above.
