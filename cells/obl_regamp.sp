.subckt obl_regamp in out nb_amp pb_amp vdd vss

* input device
* A short device keeps the drain junction and overlap at the output small,
* which lifts the output pole and pays for the phase margin with the sensor.
xamp out in vss vss sg13_lv_nmos w=162u l=0.5u ng=12  $ weak inversion, gm near 7.4 ms at 460 ua, vgs places in near 0.31 v so the sink keeps 20 mv at ff and 85 c

* current source from vdd
* Its gate and source both sit on vdd at high frequency, so a supply step
* leaves its current alone.
xtop vs pb_amp vdd vdd sg13_lv_pmos w=1584u l=1u ng=44  $ 44 units of the low-density pb_amp line, vdsat near 0.13 v leaves room for xload; its gate load filters the line
xcpb vdd pb_amp vdd vdd sg13_lv_pmos w=360u l=10u ng=36  $ 40 pf mos capacitor to vdd, vsg near 0.5 v; the line's 2 pf let xtop's gate lag a supply step by 4%

* load, also driven from the input
* The load's source is held by xcvs and its gate follows in through xcac, so
* it adds its gm to the amplifier's while vdd does not reach its vsg. A load
* with its source on vdd turned a 10 mv supply step into 2.7 mv at in.
xload out pgate vs vs sg13_lv_pmos w=396u l=0.35u ng=33  $ moderate inversion, vsg near 0.46 v, well on its own source
xcvs vss vs vss vss sg13_lv_nmos w=1200u l=10u ng=120  $ 150 pf mos capacitor, vs near 0.8 v; holds the load's source at 10 mhz against its 5 ms
xcac in pgate cap_cmim w=67u l=67u  $ 6.7 pf, eight times the load's gate capacitance
xrb1 in pgate vss rppd w=0.5u l=245u b=0  $ 125 kohm, with xrb2 places pgate midway between in and nb_amp
xrb2 nb_amp pgate vss rppd w=0.5u l=245u b=0  $ 125 kohm, splits the headroom between xtop and xload at every corner

* lag-lead compensation
* Above about 20 mhz the output sees rz, which sets the gain seen by the loop
* with the sensor attached, where the input node carries only 10 pf.
xrz out comp vss rppd w=1u l=8u b=0  $ 2.1 kohm, trades the phase margin with the sensor against zin at 30 mhz
xcc vss comp vss vss sg13_lv_nmos w=32u l=10u ng=4  $ 3.9 pf mos capacitor, comp sits at the output's 0.58 to 0.76 v

.ends obl_regamp
