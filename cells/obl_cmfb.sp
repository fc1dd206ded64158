* obl_cmfb: degenerated sense pairs against vcm, diode output on cmc

.subckt obl_cmfb outp outn vcm cmc nb_cm vdd vss

* sense pair on outp
xsp1 vdd outp sa vss sg13_lv_nmos w=8u l=1u ng=2 $ low vgs leaves the tail its headroom
xsp2 cmc vcm sb vss sg13_lv_nmos w=8u l=1u ng=2 $ matched to xsp1
xrpa sa tp vss rppd w=0.5u l=37.5u b=0 $ 20 kohm a side, loop stays below the cmc pole and sensing stays linear
xrpb sb tp vss rppd w=0.5u l=37.5u b=0 $ as xrpa
xtp tp nb_cm vss vss sg13_lv_nmos w=2u l=1u $ 10 ua by the bias convention

* sense pair on outn
xsn1 vdd outn sc vss sg13_lv_nmos w=8u l=1u ng=2 $ low vgs leaves the tail its headroom
xsn2 cmc vcm sd vss sg13_lv_nmos w=8u l=1u ng=2 $ matched to xsn1
xrna sc tn vss rppd w=0.5u l=37.5u b=0 $ as xrpa
xrnb sd tn vss rppd w=0.5u l=37.5u b=0 $ as xrpa
xtn tn nb_cm vss vss sg13_lv_nmos w=2u l=1u $ 10 ua by the bias convention

* diode mirrored by every load on the pair
xd cmc cmc vdd vdd sg13_lv_pmos w=2u l=0.5u $ 10 ua at balance, one finger of each load

.ends obl_cmfb
