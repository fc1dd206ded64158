.subckt obl_buffer yp yn outp outn nb_buf vdd vss

* followers, body on vss
xfp vdd yp outp vss sg13_lv_nmos w=160u l=1u ng=16 $ weak inversion, low vgs keeps the output above the sink's vdsat
xfn vdd yn outn vss sg13_lv_nmos w=160u l=1u ng=16 $ matched to xfp

* sinks
xsp outp nbs vss vss sg13_lv_nmos w=160u l=1u ng=20 $ 100 ua, so the falling side slews 2 pf fast enough at ss and -20 c
xsn outn nbs vss vss sg13_lv_nmos w=160u l=1u ng=20 $ as xsp

* sink line
* The line is copied into a diode of 8u fingers at 5 ua each, so the sinks
* keep a vdsat near 0.13 v under the low output.
xbn pbs nb_buf vss vss sg13_lv_nmos w=2u l=1u $ 10 ua by the bias convention
xbp pbs pbs vdd vdd sg13_lv_pmos w=4u l=1u $ pmos diode of the bias convention
xbc nbs pbs vdd vdd sg13_lv_pmos w=4u l=1u $ 10 ua into the sink diode
xbd nbs nbs vss vss sg13_lv_nmos w=16u l=1u ng=2 $ two 8u fingers, the sinks' unit

.ends obl_buffer
