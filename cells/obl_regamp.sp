.subckt obl_regamp in out nb_amp pb_amp vdd vss

* input device
* A short device keeps the drain junction and overlap at the output small,
* which lifts the output pole and pays for the phase margin with the sensor.
xamp out in vss vss sg13_lv_nmos w=162u l=0.5u ng=12  $ weak inversion, gm near 7.4 ms at 470 ua, vgs places in near 0.31 v so the sink keeps 20 mv at ff and 85 c

* load, also driven from the input
* The load's gate takes the input through xcac, so the load adds its gm to the
* amplifier's instead of adding its noise, and xrb isolates it from the bias line.
xload out pgate vdd vdd sg13_lv_pmos w=176u l=1u ng=44  $ 44 units of the pb line, 440 ua, more gm at 30 mhz within the power row
xrb pb_amp pgate vss rppd w=0.5u l=196u b=0  $ 100 kohm, high-pass corner near 200 khz and settling within a microsecond
xcac in pgate cap_cmim w=67u l=67u  $ 6.7 pf, five times the load's gate capacitance

* lag-lead compensation
* Above about 28 mhz the output sees rz, which sets the gain seen by the loop
* with the sensor attached, where the input node carries only 10 pf. The zero
* sits below the 100 pf crossover but not far below it, to keep the gain at 30 mhz.
xrz out comp vss rppd w=1u l=5.43u b=0  $ 1.47 kohm, trades the phase margin with the sensor against zin at 30 mhz
xcc comp vss cap_cmim w=51u l=51u  $ 3.9 pf, zero near 28 mhz, half the crossover with 100 pf at tt

.ends obl_regamp
