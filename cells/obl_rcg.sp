.subckt obl_rcg in gate drain nb_in vss

* common-gate device
xcg drain gate in vss sg13_lv_nmos w=260u l=0.25u ng=26  $ weak inversion near gm/id 24 gives gm_cg near 5.8 ms, medium length keeps vgs low and the gate load small

* input sink, 250 ua
xsink in nbf vss vss sg13_lv_nmos w=50u l=1u ng=25  $ 25 units of the nb line, gm/id near 10 for low noise current

* gate filter, corner near 400 khz
xrf nb_in nbf vss rppd w=0.5u l=96u b=0  $ 50 kohm, sized with the capacitor for settling within a microsecond
xcf vss nbf vss vss sg13_lv_nmos w=72u l=10u ng=6  $ 8 pf mos capacitor, nbf sits near 0.45 v, holds the filtered resistor noise near 1 nv at 10 mhz

.ends obl_rcg
