.subckt obl_regamp in out nb_amp pb_amp vdd vss

* input device
xamp out in vss vss sg13_lv_nmos w=160u l=1u ng=8  $ weak inversion, gm near 5.2 ms, with the load 8 ms, and its vgs places in near 0.30 v so the sink stays saturated at ff and 85 c

* load, also driven from the input
* The load's gate takes the input through xcac, so the load adds its gm to the
* amplifier's instead of adding its noise, and xrb isolates it from the bias line.
xload out pgate vdd vdd sg13_lv_pmos w=140u l=1u ng=35  $ 35 units of the pb line, 350 ua
xrb pb_amp pgate vss rppd w=0.5u l=196u b=0  $ 100 kohm, high-pass corner near 250 khz and settling well under a microsecond
xcac in pgate cap_cmim w=60u l=60u  $ 5.4 pf, five times the load's gate capacitance

* lag-lead compensation
* Above about 13 mhz the output sees rz, which sets the gain seen by the loop
* with the sensor attached, where the input node carries only 10 pf.
xrz out comp vss rppd w=1u l=6.4u b=0  $ 1.7 kohm, trades the phase margin with the sensor against zin at 30 mhz
xcc comp vss cap_cmim w=70u l=70u  $ 7.4 pf, puts the zero well below the loop's crossover with 100 pf

.ends obl_regamp
