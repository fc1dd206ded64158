* obl_buffer: two nmos source followers with their sinks

.subckt obl_buffer yp yn outp outn nb_buf vdd vss

* followers, body on vss
xfp vdd yp outp vss sg13_lv_nmos w=40u l=1u ng=4 $ weak inversion keeps the output well above the sink's vdsat
xfn vdd yn outn vss sg13_lv_nmos w=40u l=1u ng=4 $ matched to xfp

* sinks
xsp outp nb_buf vss vss sg13_lv_nmos w=20u l=1u ng=10 $ 100 ua by the bias convention, slews 2 pf fast enough
xsn outn nb_buf vss vss sg13_lv_nmos w=20u l=1u ng=10 $ 100 ua by the bias convention

.ends obl_buffer
