# Review cases: spiking sensor and fast, hot input node

Two cases from the design review have their own testbenches. Neither changes a cell.

## Spiking sensor

### Testbench

`benches/event_spike.sp` runs two whole channels in one transient. Each has its own supply ramp (1 us, 0.5 Ohm), trim code 3 and 2 pF loads, and both fire one full-scale 4 pC event at 6 us from the same trigger. One channel gets the stated sensor. The other gets a sensor with Cq = 2 fF and Cd = 23.1 fF, which keeps Cd + Cq and therefore the charge, the number of fired pixels and tau_r = 45 ns, but raises tau_q to 3.6 ns. The quench capacitors then pass a fast spike that the stated sensor (tau_q = 0.18 ns) almost lacks.

The sensor subcircuits of `benches/sipm.sp` take `cd` and `cq` as instance parameters, defaulting to the stated sensor, so both sensors run in the same transient. A zero-volt source between the fired pixels and the anode measures the sensor's own current, which confirms the new parameters.

```
           vsensor_s        vpin_s
 sipm_fired, Cq 2 fF ---(0 V)---+---(0 V)--- in_s  xspike (obl_channel) --- outp_s/outn_s, 2 pF each
 (nf = 53.1)            |
                    sipm_rest, Cq 2 fF (Cs, unfired pixels)
 sipm_fired  ---(0 V)---+---(0 V)--- in_r  xref (obl_channel)   --- outp_r/outn_r, 2 pF each
                        |
                    sipm_rest
 cathodes at vbd + vov + 0.3 V, one trigger for both
```

| figure | meaning |
|---|---|
| `iin_pk_spike_ua`, `iin_pk_ref_ua` | peak current into `in` |
| `isensor_pk_spike_ua` | peak current out of the fired pixels, before it divides between Cs and the input |
| `vpk_spike_mv`, `vpk_ref_mv` | differential peak at the output pins above the 50 ns baseline before the event |
| `charge_ratio` | `vpk_spike_mv` over `vpk_ref_mv` |
| `vin_max_mv`, `vin_rise_mv` | highest `in` during the spike, and its rise above idle |
| `cg_id_min_ua` | lowest drain current of the common-gate device during the spike |
| `qin_spike_pc`, `qin_ref_pc` | charge into `in` over 400 ns from the event |

When a channel has not reached its idle point, the testbench prints `charge_ratio = 0` in place of its figures.

### Results

| corner | iin_pk_spike_ua | iin_pk_ref_ua | isensor_pk_spike_ua | vpk_spike_mv | vpk_ref_mv | charge_ratio | vin_max_mv | vin_rise_mv | cg_id_min_ua | qin_spike_pc | qin_ref_pc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 225.5 | 92.2 | 1244 | 396.4 | 371.6 | 1.067 | 322.3 | 12.3 | 16.1 | 4.077 | 4.078 |
| ss_cold | 164.0 | 86.1 | 1227 | 447.2 | 403.8 | 1.108 | 363.6 | 13.4 | 3.2 | 3.945 | 3.939 |
| ss_hot | 200.3 | 88.5 | 1242 | 377.4 | 358.3 | 1.053 | 328.2 | 13.1 | 27.5 | 3.997 | 3.992 |
| ff_cold | 253.0 | 94.8 | 1249 | 390.7 | 360.7 | 1.083 | 308.8 | 11.6 | 9.3 | 4.122 | 4.125 |

The common-gate device stays on at every corner. Its current falls lowest at ss_cold (3.2 uA), where the bias gives the input sink only about 150 uA. `in` rises by 12 to 14 mV, and the charge into the input equals that of the stated sensor within 0.2%.

The output peak is 5 to 10% higher with the spiking sensor. The charge is the same, but more of it arrives well inside the 20 ns peaking time, so the shaper loses less of it to the 45 ns tail. The input current peaks well below the 340 uA that an ideal low-impedance load would see, because the 1.25 mA from the quench capacitors divides between the anode's own capacitance, Cs + N(Cd||Cq) of about 16.6 pF, and the input impedance. It still exceeds the 150 uA peak input current row at every corner, so that row holds only with the stated sensor's small Cq.

The table is from `signoff sim signoff/obelune.toml event_spike` at each corner with the cells of the first-cut channel (schematic). The present figures of the spike_charge row, with the front end extracted, are in the README. A time step five times finer changed every figure by less than 0.3% at tt and ss_cold, in a run with the earlier regulation amplifier.

## Fast and hot input node

### Testbench

`benches/headroom.sp` takes the operating point of the whole channel with the sensor attached as in the input impedance testbench and trim code 3. It reads Vds and Vdsat (the PSP instance's `vds` and `vdss`) of the input sink (`xdut.xfront.xrcg.xsink`) and of the common-gate device (`xdut.xfront.xrcg.xcg`).

| figure | meaning |
|---|---|
| `sink_margin_mv` | input sink's Vds minus Vdsat |
| `cg_margin_mv` | common-gate device's Vds minus Vdsat |
| `sink_id_ua` | input sink's current |
| `vin_mv` | voltage at `in` |
| `y_baseline_mv`, `x_baseline_mv` | yp - yn and xp - xn |
| `y_cm_mv` | common mode of y |
| `idd_ua`, `bias_ok` | supply current and the bias check |

The bias check asks for `in` between 0.1 and 0.5 V and a supply current between 1 and 4 mA. When it fails, both margins are printed as -1000. The sink's current is left out of the check, because its fall is what the testbench looks for.

The fast and hot crossing is run as `signoff sim signoff/obelune.toml headroom --corner ff_cold --at temp=85 --at vdd=1.08,1.32`. Two `--at` options combine, so that one call covers both supply ends.

### Results

| corner | sink_margin_mv | cg_margin_mv | sink_id_ua | vin_mv | y_baseline_mv | x_baseline_mv | idd_ua |
|---|---|---|---|---|---|---|---|
| tt | 125.2 | 473.8 | 239.8 | 309.6 | -264.8 | 7.9 | 2504 |
| ss_cold | 211.6 | 357.7 | 160.3 | 354.8 | -243.4 | 36.9 | 1608 |
| ss_hot | 102.4 | 279.4 | 241.0 | 319.6 | -297.2 | -28.9 | 2451 |
| ff_cold | 134.3 | 667.1 | 247.2 | 295.7 | -234.1 | 14.0 | 2645 |
| ff, 85 C, 1.08 V | 20.8 | 333.8 | 332.0 | 259.1 | -295.7 | -61.0 | 3478 |
| ff, 85 C, 1.32 V | 25.3 | 576.6 | 361.2 | 269.8 | -325.0 | -29.6 | 3884 |

The table is from `signoff sim signoff/obelune.toml headroom` at each corner and at the crossing, with the cells of the first-cut channel (schematic). The present figures of the sink_headroom rows are in the README.

The input sink stays in saturation at the fast and hot crossing, with 21 mV to spare at 1.08 V. Its current there rises to 330 to 360 uA, because the bias currents grow with temperature, and `in` falls to 259 mV. The baseline of y moves to -296 and -325 mV, as it does at ss_hot (-297 mV). Because the sink is still saturated, this shift follows the bias and cancellation currents over temperature and is not a loss of headroom.
