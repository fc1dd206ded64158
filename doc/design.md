# Obelune design

## Signal path

The SiPM's anode current i flows into `in`. The input sink of obl_rcg pulls I_B = 250 uA from `in`, and the common-gate device passes I_B - i up to `drain`. The regulation amplifier obl_regamp senses `in` and drives the common-gate device's gate, so the input impedance is that of the common-gate device divided by the loop gain. The amplifier's input device is wide and in weak inversion, and its Vgs holds `in` near 0.31 V. Its PMOS load also takes the input signal through a capacitor, so that the load adds its transconductance instead of its noise. A series RC at the amplifier's output lowers its gain above 28 MHz, which compensates the loop for the SiPM, whose pixels look like 490 Ohm above a few MHz and leave only about 12 pF on the input node.

obl_mirror takes I_B - i in a PMOS diode of four units and delivers k(I_B - i), with k = 0.75, from copies of three units. A source follower holds the diode's gate one NMOS Vgs below `drain`, so the common-gate device keeps about 0.4 V of Vds at 1.08 V. Each node pair of the shaper receives one copy directly on its n side and one through a cascoded NMOS fold on its p side, so an event puts +k·i into xp and yp and -k·i into xn and yn. Cascoded NMOS sinks and long PMOS sources cancel k·I_B at each node and leave the static offsets that place the baseline. They hang on nb_in, the input sink's own bias line, so an error of that line's diode moves I_B and the cancellation together and leaves the baseline where it was. The follower's gate sits on its own port, `sense`, which the channel joins to `drain`, so that the stability bench can open the mirror's input loop between the two.

obl_biquad is a two-integrator gm-C loop on the node pairs x and y. With G the current into each output node per volt of differential input, C_1 and C_2 the capacitance from each node of x and y to vss, and the mirror's split injection,

    H(s) = (yp - yn) / i = (k / G_f) (1 + s·C_1/G_2) / (1 + s·C_1·G_q/(G_2·G_f) + s²·C_1·C_2/(G_2·G_f))

| transconductor | connection | units of obl_gm | G |
|---|---|---|---|
| gm_f | y to x, inputs crossed | 3 | 150 uS |
| gm_2 | x to y | 1 | 50 uS |
| gm_q | y to y, inputs crossed | 2 | 100 uS |

The zero C_1/G_2 = 45 ns cancels the sensor's recovery pole, so each event gives the biquad's own response, which peaks near 20 ns. obl_gm is a degenerated NMOS pair (16 kOhm rppd between the sources, two 30 uA tails) with PMOS loads driven by the pair's obl_cmfb, one common-mode loop for each node pair. obl_trimcap switches binary-weighted cap_cmim units from each node to vss, so every switch sees the full supply on its gate and each node keeps grounded capacitance for its common-mode loop. obl_buffer holds two NMOS followers with their bodies on vss, with 100 uA sinks, loaded by 2 pF each.

A static differential current into x sets the idle voltage of y (y = I_x/G_f at DC), and one into y holds x near zero. The y pair therefore rests near -230 mV, and the outputs near -200 mV, so that a full-scale pulse swings through both halves of each transconductor's range.

## Bias

obl_bias is a beta multiplier with a 20 kOhm rppd, so the currents that it sets follow 1/R and the transconductors follow the resistor. A weak PMOS pull-up and an injector start it and turn off once the core runs. Every line is the gate of a diode that carries 10 uA, except nb_in, whose diode carries 40 uA in four fingers so that it matches four times better.

| line | diode | consumers |
|---|---|---|
| nb_in | sg13_lv_nmos 8u/1u, four fingers, 40 uA | the input sink and every NMOS device of the mirror, 10 uA a finger |
| nb_amp, nb_gm, nb_cm, nb_buf | sg13_lv_nmos 2u/1u | NMOS sources of l = 1 um and 2 um fingers, 10 uA a finger |
| pb_amp, pb_mir | sg13_lv_pmos 4u/1u | PMOS sources of l = 1 um and 4 um fingers, 10 uA a finger |
| vcm | NMOS diode plus 10 uA in 23 kOhm | common-mode reference of the shaper, 0.65 V at tt (block bench bias_op) |

The fingers of a consumer must have the width of the line's diode, because narrow-width effects change the current per um by about 40% between a 2 um and a 10 um finger. The lines that feed high-gain copies (nb_in, nb_amp, pb_amp, pb_mir) are filtered to below 2 MHz, and the input sink and the mirror filter their own lines again.

A constant-gm reference holds gm, not current. The line currents therefore fall to about two thirds at ss_cold and rise by up to 45% at ff and 85 C (block bench bias_op), and the input sink carries 160 uA at ss_cold and 361 uA at ff, 85 C and 1.32 V (headroom bench). All figures in this document are from the schematic.

## Trim

Code 3 is the untrimmed setting. The capacitance of each node is its parasitics, a fixed quarter unit and 0 to 7 switched units, so that code 0 leaves about 40% and code 7 about 180% of the capacitance of code 3. Because the zero moves with C_1 while the sensor's pole stays, the peaking time changes less than the capacitance, and the long codes lose amplitude. The trim bench runs all eight codes and chooses the one nearest 20 ns.

## Power

At tt and 1.2 V the channel draws 2.48 mA, 2.97 mW (power bench, idle, schematic). The mirror's six branches of about 190 uA and the regulation amplifier's 470 uA dominate.

## Verification

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the four locked corners. The decks write waveforms or loop gains into their run folders, and `python3 -m obelune.post` computes the figures from them.

| bench | analysis | figures |
|---|---|---|
| zin | .ac with the SiPM attached, current read through the pin | zin_max_ohm, zin_dc_ohm, vsd_amp_load_mv, vds_cg_mv |
| noise | .noise with a plain 100 pF and with the SiPM, resistors silent | in_10meg_pa, a figure for each block and the three largest devices |
| stability | .ac loop gain by double injection between leaves, both sources, common-mode loops at codes 0 and 7 | pm_input_deg, pm_input_c100p_deg, pm_cmfb_deg |
| event | transient from a supply ramp, a full-scale event and a pair 50 ns apart | vpk_fs_mv, baseline_mv, tp_ns, iin_pk_ua, vy_swing_mv, follower_gain, iin_pk_pair_ua |
| linearity | one transient, seven events from 0.25 to 4 pC | inl_pct, vfs_mv, gain_mv_pc |
| trim | transient at each code | tp_trimmed_ns, code, tp_untrimmed_ns, span_down_pct, span_up_pct, tp of every code |
| power | transient after the ramp, idle | p_mw |
| startup | bias alone, 1 us and 1 ms ramps against a forced-on operating point | iref_ratio |
| headroom | operating point | sink_margin_mv, cg_margin_mv, baselines |
| event_spike | two channels, the stated sensor and one with Cq = 2 fF | charge_ratio, iin_pk_spike_ua |

Each .ac and .noise bench prints the bias it ran at and gives a failing figure when the channel missed its operating point. The stability bench writes no loop gain in that case, so its measurement fails.

The event bench runs 20 fixed-seed mismatch samples at tt. The headroom bench also runs at ff with 85 C at both supply ends, a crossing that no locked corner covers. `benches/blocks/blocks.toml` holds the block benches used while designing, which the sign-off does not run.
