.subckt obl_cmfb outp outn vcm cmc nbt nb vdd vss lsense=20u lref=20u lload=0.5u

* sense pair on outp
xsp1 vdd outp sa vss sg13_lv_nmos w=8u l=1u ng=2 $ low vgs leaves the tail its headroom
xsp2 cmc vcm sb vss sg13_lv_nmos w=8u l=1u ng=2 $ matched to xsp1
xrpa sa tp vss rppd w=1u l={lsense} b=0 $ sets the loop gain, and with xrpb the offset of the pair's common mode
xrpb sb tp vss rppd w=1u l={lref} b=0 $ the node settles 10 ua times the difference from xrpa above vcm
xtp tp nbt vss vss sg13_lv_nmos w=64u l=2u ng=4 $ 20 ua, four fingers of the tail line

* sense pair on outn
xsn1 vdd outn sc vss sg13_lv_nmos w=8u l=1u ng=2 $ low vgs leaves the tail its headroom
xsn2 cmc vcm sd vss sg13_lv_nmos w=8u l=1u ng=2 $ matched to xsn1
xrna sc tn vss rppd w=1u l={lsense} b=0 $ as xrpa
xrnb sd tn vss rppd w=1u l={lref} b=0 $ as xrpa
xtn tn nbt vss vss sg13_lv_nmos w=64u l=2u ng=4 $ as xtp

* diode mirrored by every load on the pair
xd cmc cmc vdd vdd sg13_lv_pmos w={8 * lload} l={lload} ng=2 $ 20 ua at balance, two fingers against three in each load keep the cmc pole fast

* tail line of the pair
* The line's 2u/1u fingers run near 0.2 v of vdsat when hot, which the tails
* under the low side of y cannot spare, so the line is copied once more into
* a diode of 16u/2u fingers at 5 ua each.
xbn pbt nb vss vss sg13_lv_nmos w=2u l=1u $ 10 ua by the bias convention
xbp pbt pbt vdd vdd sg13_lv_pmos w=4u l=1u $ pmos diode of the bias convention
xbc nbt pbt vdd vdd sg13_lv_pmos w=4u l=1u $ 10 ua into the tail diode
xbd nbt nbt vss vss sg13_lv_nmos w=32u l=2u ng=2 $ two 16u/2u fingers, the tails' unit, long for output resistance

.ends obl_cmfb
